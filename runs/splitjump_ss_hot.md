# splitjump at ss_hot

Made by `sim signoff/athel.toml splitjump --corner ss_hot --out /work/main/build/record/splitjump_ss_hot` (make splitjump) on commit 461cac0, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 24 min.

2730, 2731, 2047 and 2048 each from reset, with 0 and 4095 for the end points. The step across each split jump must be within 0.3 LSB of one LSB.

| figure | value |
|---|---|
| vout_0_v | 0.608223 |
| error_0_lsb | 0 |
| vout_4095_v | 2.40832 |
| error_4095_lsb | 0 |
| vout_2730_v | 1.80992 |
| error_2730_lsb | 3.7134 |
| vout_2731_v | 1.80968 |
| error_2731_lsb | 2.1674 |
| vout_2047_v | 1.50912 |
| error_2047_lsb | 2.4302 |
| vout_2048_v | 1.50935 |
| error_2048_lsb | 1.9535 |
| max_error_lsb | 3.7134 |
| offset_lsb | 18.712 |
| gain_error_pct | 0.0298 |
| step_2730_2731_lsb | -0.546 |
| step_2047_2048_lsb | 0.5232 |
| jump_step_error_lsb | 1.546 |
| supply_ma | 0.4161 |
| vdda_ma | 0.416 |
| vddd_ma | 0.00018 |
| vref_ua | 2.681 |
| vcm_ua | -1.124 |
| sum_min_v | -0.1305 |
| sum_max_v | 1.4677 |
| plate_min_v | -0.1558 |
| plate_max_v | 2.5288 |
| plate_over_vdda_v | -0.4712 |
| d1_top1_min_v | -0.0366 |
| d1_top1_max_v | 1.8428 |
| d1_top2_min_v | -0.0366 |
| d1_top2_max_v | 1.8425 |
| d1_bot_min_v | -0.0925 |
| d1_bot_max_v | 1.5378 |
| d2_top1_min_v | -0.0477 |
| d2_top1_max_v | 2.4974 |
| d2_top2_min_v | -0.0477 |
| d2_top2_max_v | 2.4974 |
| d2_bot_min_v | -0.1558 |
| d2_bot_max_v | 1.5203 |
| csa_min_v | 0.2099 |
| csa_max_v | 2.5059 |
| csb_min_v | -0.021 |
| csb_max_v | 1.8615 |
| cfa_min_v | 0.108 |
| cfa_max_v | 1.6262 |
| cfb_min_v | 0.557 |
| cfb_max_v | 2.5288 |
| hold_move_0_0_lsb | 0.0933 |
| hold_move_1_4095_lsb | 0.1137 |
| hold_move_2_2730_lsb | 0.1137 |
| hold_move_3_2731_lsb | 0.1137 |
| hold_move_4_2047_lsb | 0.1137 |
| hold_move_5_2048_lsb | 0.0227 |
| hold_move_lsb | 0.1137 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 23.44 |
| gap_max_ns | 24.36 |
| early_min_ns | 7.96 |
| early_max_ns | 10.6 |
| ls_delay_max_ns | 8.086 |
| skew_max_ns | 0.3751 |
| preset_lead_min_ns | 0.63 |
| cpu_s | 1250.4 |
