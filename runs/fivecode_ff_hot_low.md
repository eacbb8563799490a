# fivecode at ff_hot_low

Made by `sim benches/crossings.toml fivecode --corner ff_hot_low --out /work/main/build/record/fivecode_ff_hot_low` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 19 min.

The five codes each from reset.

| figure | value |
|---|---|
| vout_0_v | 0.610098 |
| error_0_lsb | 0 |
| vout_4095_v | 2.41195 |
| error_4095_lsb | 0 |
| vout_1365_v | 1.21081 |
| error_1365_lsb | 0.2151 |
| vout_2048_v | 1.51134 |
| error_2048_lsb | 0.2182 |
| vout_2047_v | 1.51089 |
| error_2047_lsb | 0.1955 |
| max_error_lsb | 0.2182 |
| offset_lsb | 22.979 |
| gain_error_pct | 0.1273 |
| supply_ma | 0.5292 |
| vdda_ma | 0.529 |
| vddd_ma | 0.0002 |
| vref_ua | 1.894 |
| vcm_ua | -0.779 |
| sum_min_v | -0.13 |
| sum_max_v | 1.4696 |
| plate_min_v | -0.1744 |
| plate_max_v | 2.5401 |
| plate_over_vdda_v | -0.4599 |
| d1_top1_min_v | -0.0375 |
| d1_top1_max_v | 1.852 |
| d1_top2_min_v | -0.0375 |
| d1_top2_max_v | 1.8516 |
| d1_bot_min_v | -0.0887 |
| d1_bot_max_v | 1.5473 |
| d2_top1_min_v | -0.0521 |
| d2_top1_max_v | 2.5128 |
| d2_top2_min_v | -0.0521 |
| d2_top2_max_v | 2.5128 |
| d2_bot_min_v | -0.1744 |
| d2_bot_max_v | 1.5079 |
| csa_min_v | 0.2915 |
| csa_max_v | 2.5211 |
| csb_min_v | 0.0256 |
| csb_max_v | 1.8742 |
| cfa_min_v | 0.0677 |
| cfa_max_v | 1.6848 |
| cfb_min_v | 0.5526 |
| cfb_max_v | 2.5401 |
| hold_move_0_0_lsb | 0.2136 |
| hold_move_1_4095_lsb | 0.2727 |
| hold_move_2_1365_lsb | 0.2727 |
| hold_move_3_2048_lsb | 0.2727 |
| hold_move_4_2047_lsb | 0.0227 |
| hold_move_lsb | 0.2727 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 16.14 |
| gap_max_ns | 16.81 |
| early_min_ns | 4.961 |
| early_max_ns | 7.222 |
| ls_delay_max_ns | 5.628 |
| skew_max_ns | 0.3038 |
| preset_lead_min_ns | 0.5656 |
| cpu_s | 1061.3 |
