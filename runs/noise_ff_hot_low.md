# noise at ff_hot_low

Made by `sim benches/crossings.toml noise --corner ff_hot_low --out /work/main/build/record/noise_ff_hot_low` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 56.69 |
| hold_total_uv | 94.56 |
| dac_uv | 40.6 |
| cs_uv | 62.9 |
| ota_sample_uv | 59.53 |
| ota_hold_uv | 93.85 |
| vout_uv_rms | 133.99 |
