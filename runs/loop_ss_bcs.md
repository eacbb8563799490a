# loop at ss_bcs

Made by `sim benches/crossings.toml loop --corner ss_bcs --out /work/main/build/record/loop_ss_bcs` (make crossings) on commit 42ca2da, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml (see the design notes, crossing corners).

| figure | value |
|---|---|
| phase_margin_deg | 60.3243 |
| pm_hold_deg | 60.3243 |
| pm_h1_deg | 83.6786 |
| pm_h2_deg | 84.249 |
| ugf_hold_mhz | 28.3685 |
| ugf_h1_mhz | 22.1763 |
| ugf_h2_mhz | 12.1196 |
| loop_gain_hold_db | 128.008 |
| loop_gain_h1_db | 123.975 |
| loop_gain_h2_db | 120.18 |
| gain_06_db | 105.075 |
| gain_15_db | 134.08 |
| gain_24_db | 130.783 |
| gain_min_db | 105.075 |
