# flip at ff_hot_low

Made by `sim benches/crossings.toml flip --corner ff_hot_low --out /work/main/build/record/flip_ff_hot_low` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 17 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | -0.0478 |
| flip_h3_lsb | 0.041 |
| sample_h1_lsb | -0.0505 |
| sample_h3_lsb | 0.0498 |
| flip_error_lsb | 0.0505 |
| cpu_s | 572.7 |
