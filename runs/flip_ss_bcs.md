# flip at ss_bcs

Made by `sim benches/crossings.toml flip --corner ss_bcs --out /work/main/build/record/flip_ss_bcs` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 4 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | -0.0159 |
| flip_h3_lsb | 0.1593 |
| flip_error_lsb | 0.1593 |
| cpu_s | 236.6 |
