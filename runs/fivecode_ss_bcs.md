# fivecode at ss_bcs

Made by `sim benches/crossings.toml fivecode --corner ss_bcs --out /work/main/build/record/fivecode_ss_bcs` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 20 min.

The five codes each from reset.

| figure | value |
|---|---|
| vout_0_v | 0.609888 |
| error_0_lsb | 0 |
| vout_4095_v | 2.41112 |
| error_4095_lsb | 0 |
| vout_1365_v | 1.2105 |
| error_1365_lsb | 0.4577 |
| vout_2048_v | 1.51087 |
| error_2048_lsb | 0.3321 |
| vout_2047_v | 1.51044 |
| error_2047_lsb | 0.3545 |
| max_error_lsb | 0.4577 |
| offset_lsb | 22.501 |
| gain_error_pct | 0.0929 |
| supply_ma | 0.4748 |
| vdda_ma | 0.4746 |
| vddd_ma | 0.00018 |
| vref_ua | 1.882 |
| vcm_ua | -0.778 |
| sum_min_v | -0.1595 |
| sum_max_v | 1.5029 |
| plate_min_v | -0.1574 |
| plate_max_v | 2.5343 |
| plate_over_vdda_v | -0.7657 |
| d1_top1_min_v | -0.0385 |
| d1_top1_max_v | 1.8384 |
| d1_top2_min_v | -0.0385 |
| d1_top2_max_v | 1.8384 |
| d1_bot_min_v | -0.0778 |
| d1_bot_max_v | 1.5506 |
| d2_top1_min_v | -0.052 |
| d2_top1_max_v | 2.4997 |
| d2_top2_min_v | -0.052 |
| d2_top2_max_v | 2.4997 |
| d2_bot_min_v | -0.1574 |
| d2_bot_max_v | 1.5058 |
| csa_min_v | 0.2254 |
| csa_max_v | 2.5103 |
| csb_min_v | -0.022 |
| csb_max_v | 1.856 |
| cfa_min_v | 0.0753 |
| cfa_max_v | 1.4832 |
| cfb_min_v | 0.5533 |
| cfb_max_v | 2.5343 |
| hold_move_0_0_lsb | 0.1705 |
| hold_move_1_4095_lsb | 0.1364 |
| hold_move_2_1365_lsb | 0.1591 |
| hold_move_3_2048_lsb | 0.1819 |
| hold_move_4_2047_lsb | 0.0227 |
| hold_move_lsb | 0.1819 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 16.31 |
| gap_max_ns | 17.01 |
| early_min_ns | 5.206 |
| early_max_ns | 7.207 |
| ls_delay_max_ns | 5.287 |
| skew_max_ns | 0.292 |
| preset_lead_min_ns | 0.5017 |
| cpu_s | 1110.6 |
