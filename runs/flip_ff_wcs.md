# flip at ff_wcs

Made by `sim benches/crossings.toml flip --corner ff_wcs --out /work/main/build/record/flip_ff_wcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 18 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | -0.0717 |
| flip_h3_lsb | 0.1047 |
| sample_h1_lsb | -0.0633 |
| sample_h3_lsb | 0.1054 |
| flip_error_lsb | 0.1054 |
| cpu_s | 611.5 |
