# noise at ff_hot_low

Made by `sim benches/crossings.toml noise --corner ff_hot_low --out /work/main/build/record/noise_ff_hot_low` (make crossings) on commit 2faebf0, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 50.23 |
| hold_total_uv | 89.05 |
| dac_uv | 40.6 |
| cs_uv | 62.9 |
| ota_sample_uv | 48.79 |
| ota_hold_uv | 88.36 |
| vout_uv_rms | 125.67 |
