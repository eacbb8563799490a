# flip at ff_wcs

Made by `sim benches/crossings.toml flip --corner ff_wcs --out /work/main/build/record/flip_ff_wcs` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 4 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | -0.025 |
| flip_h3_lsb | 0.2731 |
| flip_error_lsb | 0.2731 |
| cpu_s | 243.3 |
