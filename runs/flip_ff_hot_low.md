# flip at ff_hot_low

Made by `sim benches/crossings.toml flip --corner ff_hot_low --out /work/main/build/record/flip_ff_hot_low` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 4 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | -0.0319 |
| flip_h3_lsb | 0.1365 |
| flip_error_lsb | 0.1365 |
| cpu_s | 229.5 |
