# loop at ss_bcs

Made by `sim benches/crossings.toml loop --corner ss_bcs --out /work/main/build/record/loop_ss_bcs` (make crossings) on commit 2faebf0, 2026-12-21. Schematic. Wall time 1 min.

A crossing corner of benches/crossings.toml (see the design review, crossings).

| figure | value |
|---|---|
| phase_margin_deg | 64.5294 |
| pm_hold_deg | 64.5294 |
| pm_h1_deg | 87.0843 |
| pm_h2_deg | 85.2808 |
| ugf_hold_mhz | 27.5654 |
| ugf_h1_mhz | 21.3047 |
| ugf_h2_mhz | 11.7681 |
| loop_gain_hold_db | 74.4861 |
| loop_gain_h1_db | 75.1146 |
| loop_gain_h2_db | 70.1641 |
| gain_06_db | 67.6594 |
| gain_15_db | 78.8712 |
| gain_24_db | 75.6315 |
| gain_min_db | 67.6594 |
