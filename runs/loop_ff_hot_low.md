# loop at ff_hot_low

Made by `sim benches/crossings.toml loop --corner ff_hot_low --out /work/main/build/record/loop_ff_hot_low` (make crossings) on commit 2faebf0, 2026-12-21. Schematic. Wall time 1 min.

A crossing corner of benches/crossings.toml (see the design review, crossings).

| figure | value |
|---|---|
| phase_margin_deg | 63.5888 |
| pm_hold_deg | 63.5888 |
| pm_h1_deg | 85.8975 |
| pm_h2_deg | 86.2897 |
| ugf_hold_mhz | 27.2199 |
| ugf_h1_mhz | 21.5063 |
| ugf_h2_mhz | 12.0007 |
| loop_gain_hold_db | 73.7489 |
| loop_gain_h1_db | 74.3864 |
| loop_gain_h2_db | 69.4785 |
| gain_06_db | 59.4086 |
| gain_15_db | 78.2696 |
| gain_24_db | 60.2311 |
| gain_min_db | 59.4086 |
