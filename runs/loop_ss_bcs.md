# loop at ss_bcs

Made by `sim benches/crossings.toml loop --corner ss_bcs --out /work/main/build/record/loop_ss_bcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 1 min.

A crossing corner of benches/crossings.toml (see the design notes, crossing corners).

| figure | value |
|---|---|
| phase_margin_deg | 59.8731 |
| pm_hold_deg | 59.8731 |
| pm_h1_deg | 82.9095 |
| pm_h2_deg | 76.0171 |
| ugf_hold_mhz | 28.0484 |
| ugf_h1_mhz | 18.1495 |
| ugf_h2_mhz | 11.2054 |
| loop_gain_hold_db | 127.99 |
| loop_gain_h1_db | 123.949 |
| loop_gain_h2_db | 120.153 |
| gain_06_db | 105.075 |
| gain_15_db | 134.08 |
| gain_24_db | 130.783 |
| gain_min_db | 105.075 |
