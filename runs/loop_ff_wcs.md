# loop at ff_wcs

Made by `sim benches/crossings.toml loop --corner ff_wcs --out /work/main/build/record/loop_ff_wcs` (make crossings) on commit 42ca2da, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml (see the design notes, crossing corners).

| figure | value |
|---|---|
| phase_margin_deg | 63.7529 |
| pm_hold_deg | 63.7529 |
| pm_h1_deg | 89.5817 |
| pm_h2_deg | 87.1811 |
| ugf_hold_mhz | 23.6415 |
| ugf_h1_mhz | 15.8565 |
| ugf_h2_mhz | 9.5655 |
| loop_gain_hold_db | 119.917 |
| loop_gain_h1_db | 118.626 |
| loop_gain_h2_db | 114.316 |
| gain_06_db | 105.963 |
| gain_15_db | 124.239 |
| gain_24_db | 132.688 |
| gain_min_db | 105.963 |
