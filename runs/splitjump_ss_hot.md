# splitjump at ss_hot

Made by `sim signoff/athel.toml splitjump --corner ss_hot --out /work/main/build/record/splitjump_ss_hot` (make splitjump) on commit b5a305f with uncommitted changes, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 31 min.

2730, 2731, 2047 and 2048 each from reset, with 0 and 4095 for the end points. The step across each split jump must be within 0.3 LSB of one LSB.

| figure | value |
|---|---|
| vout_0_v | 0.609086 |
| error_0_lsb | 0 |
| vout_4095_v | 2.40818 |
| error_4095_lsb | 0 |
| vout_2730_v | 1.81006 |
| error_2730_lsb | 3.5918 |
| vout_2731_v | 1.80997 |
| error_2731_lsb | 2.3869 |
| vout_2047_v | 1.50938 |
| error_2047_lsb | 2.2003 |
| vout_2048_v | 1.5096 |
| error_2048_lsb | 1.701 |
| max_error_lsb | 3.5918 |
| offset_lsb | 20.676 |
| gain_error_pct | -0.0259 |
| step_2730_2731_lsb | -0.2049 |
| step_2047_2048_lsb | 0.5008 |
| jump_step_error_lsb | 1.2049 |
| supply_ma | 0.3816 |
| vdda_ma | 0.3814 |
| vddd_ma | 0.00018 |
| vref_ua | 2.686 |
| vcm_ua | -1.124 |
| sum_min_v | -0.1288 |
| sum_max_v | 1.4627 |
| plate_min_v | -0.1558 |
| plate_max_v | 2.529 |
| plate_over_vdda_v | -0.471 |
| d1_top1_min_v | -0.0366 |
| d1_top1_max_v | 1.8428 |
| d1_top2_min_v | -0.0366 |
| d1_top2_max_v | 1.8425 |
| d1_bot_min_v | -0.0925 |
| d1_bot_max_v | 1.5359 |
| d2_top1_min_v | -0.0477 |
| d2_top1_max_v | 2.497 |
| d2_top2_min_v | -0.0477 |
| d2_top2_max_v | 2.497 |
| d2_bot_min_v | -0.1558 |
| d2_bot_max_v | 1.5088 |
| csa_min_v | 0.2099 |
| csa_max_v | 2.5057 |
| csb_min_v | -0.0169 |
| csb_max_v | 1.8619 |
| cfa_min_v | 0.108 |
| cfa_max_v | 1.623 |
| cfb_min_v | 0.557 |
| cfb_max_v | 2.529 |
| hold_move_0_0_lsb | 0.0956 |
| hold_move_1_4095_lsb | 0.091 |
| hold_move_2_2730_lsb | 0.1138 |
| hold_move_3_2731_lsb | 0.1138 |
| hold_move_4_2047_lsb | 0.1138 |
| hold_move_5_2048_lsb | 0.0228 |
| hold_move_lsb | 0.1138 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 23.44 |
| gap_max_ns | 24.36 |
| early_min_ns | 7.96 |
| early_max_ns | 10.6 |
| ls_delay_max_ns | 8.086 |
| skew_max_ns | 0.3753 |
| cpu_s | 1815.8 |
