# flip at ss_bcs

Made by `sim benches/crossings.toml flip --corner ss_bcs --out /work/main/build/record/flip_ss_bcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 18 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | -0.0335 |
| flip_h3_lsb | 0.0501 |
| sample_h1_lsb | -0.0348 |
| sample_h3_lsb | 0.0528 |
| flip_error_lsb | 0.0528 |
| cpu_s | 607.2 |
