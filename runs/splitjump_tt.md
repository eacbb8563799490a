# splitjump at tt

Made by `sim signoff/athel.toml splitjump --corner tt --out /work/main/build/record/splitjump_tt` (make splitjump) on commit 461cac0, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 25 min.

2730, 2731, 2047 and 2048 each from reset, with 0 and 4095 for the end points. The step across each split jump must be within 0.3 LSB of one LSB.

| figure | value |
|---|---|
| vout_0_v | 0.608981 |
| error_0_lsb | 0 |
| vout_4095_v | 2.41029 |
| error_4095_lsb | 0 |
| vout_2730_v | 1.81004 |
| error_2730_lsb | 0.4236 |
| vout_2731_v | 1.8104 |
| error_2731_lsb | 0.242 |
| vout_2047_v | 1.50956 |
| error_2047_lsb | 0.3284 |
| vout_2048_v | 1.50999 |
| error_2048_lsb | 0.3059 |
| max_error_lsb | 0.4236 |
| offset_lsb | 20.437 |
| gain_error_pct | 0.0972 |
| step_2730_2731_lsb | 0.8184 |
| step_2047_2048_lsb | 0.9775 |
| jump_step_error_lsb | 0.1816 |
| supply_ma | 0.4192 |
| vdda_ma | 0.419 |
| vddd_ma | 0.0002 |
| vref_ua | 2.501 |
| vcm_ua | -1.025 |
| sum_min_v | -0.2071 |
| sum_max_v | 1.4902 |
| plate_min_v | -0.2053 |
| plate_max_v | 2.5434 |
| plate_over_vdda_v | -0.7566 |
| d1_top1_min_v | -0.0416 |
| d1_top1_max_v | 1.8433 |
| d1_top2_min_v | -0.0417 |
| d1_top2_max_v | 1.8432 |
| d1_bot_min_v | -0.0955 |
| d1_bot_max_v | 1.5358 |
| d2_top1_min_v | -0.055 |
| d2_top1_max_v | 2.5068 |
| d2_top2_min_v | -0.055 |
| d2_top2_max_v | 2.5068 |
| d2_bot_min_v | -0.2053 |
| d2_bot_max_v | 1.5372 |
| csa_min_v | 0.2963 |
| csa_max_v | 2.5167 |
| csb_min_v | -0.0266 |
| csb_max_v | 1.8652 |
| cfa_min_v | 0.0527 |
| cfa_max_v | 1.5446 |
| cfb_min_v | 0.5512 |
| cfb_max_v | 2.5434 |
| hold_move_0_0_lsb | 0.1864 |
| hold_move_1_4095_lsb | 0.1819 |
| hold_move_2_2730_lsb | 0.2046 |
| hold_move_3_2731_lsb | 0.1819 |
| hold_move_4_2047_lsb | 0.2046 |
| hold_move_5_2048_lsb | 0.0227 |
| hold_move_lsb | 0.2046 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 19.7 |
| gap_max_ns | 20.41 |
| early_min_ns | 6.666 |
| early_max_ns | 8.494 |
| ls_delay_max_ns | 4.505 |
| skew_max_ns | 0.2753 |
| preset_lead_min_ns | 0.5777 |
| cpu_s | 1311.6 |
