# noise at ss_bcs

Made by `sim benches/crossings.toml noise --corner ss_bcs --out /work/main/build/record/noise_ss_bcs` (make crossings) on commit 38d1cce, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 46.63 |
| hold_total_uv | 85.66 |
| dac_uv | 37.17 |
| cs_uv | 57.58 |
| ota_sample_uv | 46.63 |
| ota_hold_uv | 85.05 |
| vout_uv_rms | 118.76 |
