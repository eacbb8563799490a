# flip at ss_bcs

Made by `sim benches/crossings.toml flip --corner ss_bcs --out /work/main/build/record/flip_ss_bcs` (make crossings) on commit 2faebf0, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 7 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | 0.0137 |
| flip_h3_lsb | 0.0455 |
| flip_error_lsb | 0.0455 |
| cpu_s | 305.9 |
