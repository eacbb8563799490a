# loop at ff_wcs

Made by `sim benches/crossings.toml loop --corner ff_wcs --out /work/main/build/record/loop_ff_wcs` (make crossings) on commit 2faebf0, 2026-12-21. Schematic. Wall time 1 min.

A crossing corner of benches/crossings.toml (see the design review, crossings).

| figure | value |
|---|---|
| phase_margin_deg | 66.2791 |
| pm_hold_deg | 66.2791 |
| pm_h1_deg | 91.7514 |
| pm_h2_deg | 87.9724 |
| ugf_hold_mhz | 23.7662 |
| ugf_h1_mhz | 15.7607 |
| ugf_h2_mhz | 9.5822 |
| loop_gain_hold_db | 75.4091 |
| loop_gain_h1_db | 75.9863 |
| loop_gain_h2_db | 70.9762 |
| gain_06_db | 71.6637 |
| gain_15_db | 79.4089 |
| gain_24_db | 75.6094 |
| gain_min_db | 71.6637 |
