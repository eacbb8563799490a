# noise at ff_wcs

Made by `sim benches/crossings.toml noise --corner ff_wcs --out /work/main/build/record/noise_ff_wcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 46.94 |
| hold_total_uv | 74.62 |
| dac_uv | 37.17 |
| cs_uv | 57.58 |
| ota_sample_uv | 52.7 |
| ota_hold_uv | 74.11 |
| vout_uv_rms | 113.86 |
