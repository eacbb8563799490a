# noise at ss_bcs

Made by `sim benches/crossings.toml noise --corner ss_bcs --out /work/main/build/record/noise_ss_bcs` (make crossings) on commit 2faebf0, 2026-12-21. Schematic. Wall time 0 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| sample_total_uv | 45.89 |
| hold_total_uv | 80.5 |
| dac_uv | 37.17 |
| cs_uv | 57.58 |
| ota_sample_uv | 45.44 |
| ota_hold_uv | 79.92 |
| vout_uv_rms | 114.67 |
