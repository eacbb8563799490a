# startup at ss_bcs

Made by `sim benches/crossings.toml startup --corner ss_bcs --out /work/main/build/record/startup_ss_bcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| start_vdda_first_us | 0 |
| ota_supply_ua | 427.561 |
| bias_supply_ua | 28.9814 |
| core_resistor_mv | 92.4233 |
| start_vddd_first_us | 0 |
| start_us | 0 |
