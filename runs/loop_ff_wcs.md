# loop at ff_wcs

Made by `sim benches/crossings.toml loop --corner ff_wcs --out /work/main/build/record/loop_ff_wcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 1 min.

A crossing corner of benches/crossings.toml (see the design notes, crossing corners).

| figure | value |
|---|---|
| phase_margin_deg | 63.1978 |
| pm_hold_deg | 63.1978 |
| pm_h1_deg | 84.6706 |
| pm_h2_deg | 79.4403 |
| ugf_hold_mhz | 23.4302 |
| ugf_h1_mhz | 13.5609 |
| ugf_h2_mhz | 8.97457 |
| loop_gain_hold_db | 119.902 |
| loop_gain_h1_db | 118.609 |
| loop_gain_h2_db | 114.292 |
| gain_06_db | 105.963 |
| gain_15_db | 124.239 |
| gain_24_db | 132.688 |
| gain_min_db | 105.963 |
