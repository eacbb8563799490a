# startup at ff_hot_low

Made by `sim benches/crossings.toml startup --corner ff_hot_low --out /work/main/build/record/startup_ff_hot_low` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| start_vdda_first_us | 0 |
| ota_supply_ua | 477.829 |
| bias_supply_ua | 32.0529 |
| core_resistor_mv | 103.978 |
| start_vddd_first_us | 0 |
| start_us | 0 |
