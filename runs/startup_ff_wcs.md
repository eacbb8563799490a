# startup at ff_wcs

Made by `sim benches/crossings.toml startup --corner ff_wcs --out /work/main/build/record/startup_ff_wcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| start_vdda_first_us | 0 |
| ota_supply_ua | 325.305 |
| bias_supply_ua | 22.2233 |
| core_resistor_mv | 85.2636 |
| start_vddd_first_us | 0 |
| start_us | 0 |
