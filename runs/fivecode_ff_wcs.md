# fivecode at ff_wcs

Made by `sim benches/crossings.toml fivecode --corner ff_wcs --out /work/main/build/record/fivecode_ff_wcs` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 19 min.

The five codes each from reset.

| figure | value |
|---|---|
| vout_0_v | 0.608208 |
| error_0_lsb | 0 |
| vout_4095_v | 2.40944 |
| error_4095_lsb | 0 |
| vout_1365_v | 1.20881 |
| error_1365_lsb | 0.435 |
| vout_2048_v | 1.50923 |
| error_2048_lsb | 0.423 |
| vout_2047_v | 1.5088 |
| error_2047_lsb | 0.4454 |
| max_error_lsb | 0.4454 |
| offset_lsb | 18.678 |
| gain_error_pct | 0.0929 |
| supply_ma | 0.3796 |
| vdda_ma | 0.3794 |
| vddd_ma | 0.00019 |
| vref_ua | 2.116 |
| vcm_ua | -0.946 |
| sum_min_v | -0.2621 |
| sum_max_v | 1.4964 |
| plate_min_v | -0.2608 |
| plate_max_v | 2.5531 |
| plate_over_vdda_v | -0.7469 |
| d1_top1_min_v | -0.0454 |
| d1_top1_max_v | 1.8485 |
| d1_top2_min_v | -0.0454 |
| d1_top2_max_v | 1.8483 |
| d1_bot_min_v | -0.0892 |
| d1_bot_max_v | 1.5401 |
| d2_top1_min_v | -0.0578 |
| d2_top1_max_v | 2.5138 |
| d2_top2_min_v | -0.0578 |
| d2_top2_max_v | 2.5137 |
| d2_bot_min_v | -0.2608 |
| d2_bot_max_v | 1.5476 |
| csa_min_v | 0.3065 |
| csa_max_v | 2.5232 |
| csb_min_v | -0.0295 |
| csb_max_v | 1.8734 |
| cfa_min_v | 0.0335 |
| cfa_max_v | 1.6037 |
| cfb_min_v | 0.5495 |
| cfb_max_v | 2.5531 |
| hold_move_0_0_lsb | 0.2183 |
| hold_move_1_4095_lsb | 0.1819 |
| hold_move_2_1365_lsb | 0.2273 |
| hold_move_3_2048_lsb | 0.2273 |
| hold_move_4_2047_lsb | 0.0455 |
| hold_move_lsb | 0.2273 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 23.36 |
| gap_max_ns | 24.05 |
| early_min_ns | 8.277 |
| early_max_ns | 9.977 |
| ls_delay_max_ns | 3.961 |
| skew_max_ns | 0.2678 |
| preset_lead_min_ns | 0.6774 |
| cpu_s | 1097.7 |
