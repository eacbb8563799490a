# loop at ff_hot_low

Made by `sim benches/crossings.toml loop --corner ff_hot_low --out /work/main/build/record/loop_ff_hot_low` (make crossings) on commit 42ca2da, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml (see the design notes, crossing corners).

| figure | value |
|---|---|
| phase_margin_deg | 59.3502 |
| pm_hold_deg | 59.3502 |
| pm_h1_deg | 82.3015 |
| pm_h2_deg | 85.0842 |
| ugf_hold_mhz | 27.8733 |
| ugf_h1_mhz | 22.2563 |
| ugf_h2_mhz | 12.3413 |
| loop_gain_hold_db | 126.218 |
| loop_gain_h1_db | 123.028 |
| loop_gain_h2_db | 119.148 |
| gain_06_db | 96.6798 |
| gain_15_db | 129.241 |
| gain_24_db | 102.791 |
| gain_min_db | 96.6798 |
