# noise at ff_hot_low

Made by `sim benches/crossings.toml noise --corner ff_hot_low --out /work/main/build/record/noise_ff_hot_low` (make crossings) on commit 38d1cce, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 51.05 |
| hold_total_uv | 94.57 |
| dac_uv | 40.6 |
| cs_uv | 62.9 |
| ota_sample_uv | 50.15 |
| ota_hold_uv | 93.86 |
| vout_uv_rms | 130.11 |
