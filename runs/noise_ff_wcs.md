# noise at ff_wcs

Made by `sim benches/crossings.toml noise --corner ff_wcs --out /work/main/build/record/noise_ff_wcs` (make crossings) on commit 38d1cce, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 43.13 |
| hold_total_uv | 76.55 |
| dac_uv | 37.17 |
| cs_uv | 57.58 |
| ota_sample_uv | 45.97 |
| ota_hold_uv | 76.03 |
| vout_uv_rms | 112.21 |
