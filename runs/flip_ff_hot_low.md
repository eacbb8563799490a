# flip at ff_hot_low

Made by `sim benches/crossings.toml flip --corner ff_hot_low --out /work/main/build/record/flip_ff_hot_low` (make crossings) on commit 2faebf0, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 6 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| flip_h1_lsb | 0.0023 |
| flip_h3_lsb | 0.0228 |
| flip_error_lsb | 0.0228 |
| cpu_s | 284 |
