# noise at ss_bcs

Made by `sim benches/crossings.toml noise --corner ss_bcs --out /work/main/build/record/noise_ss_bcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 51.6 |
| hold_total_uv | 85.64 |
| dac_uv | 37.17 |
| cs_uv | 57.58 |
| ota_sample_uv | 55 |
| ota_hold_uv | 85.04 |
| vout_uv_rms | 122.28 |
