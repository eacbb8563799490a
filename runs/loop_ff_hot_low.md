# loop at ff_hot_low

Made by `sim benches/crossings.toml loop --corner ff_hot_low --out /work/main/build/record/loop_ff_hot_low` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 1 min.

A crossing corner of benches/crossings.toml (see the design notes, crossing corners).

| figure | value |
|---|---|
| phase_margin_deg | 58.9534 |
| pm_hold_deg | 58.9534 |
| pm_h1_deg | 82.5047 |
| pm_h2_deg | 76.349 |
| ugf_hold_mhz | 27.5571 |
| ugf_h1_mhz | 18.0492 |
| ugf_h2_mhz | 11.1084 |
| loop_gain_hold_db | 126.181 |
| loop_gain_h1_db | 122.989 |
| loop_gain_h2_db | 119.107 |
| gain_06_db | 96.6798 |
| gain_15_db | 129.241 |
| gain_24_db | 102.791 |
| gain_min_db | 96.6798 |
