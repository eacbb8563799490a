# fivecode at tt

Made by `sim signoff/athel.toml fivecode --corner tt --out /work/main/build/record/fivecode_tt_samples_3_seed_1 --samples 3 --seed 1` (make mismatch) on commit 69fa383, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 29 min.

The five codes each from reset.

| figure | value |
|---|---|
| vout_0_v | 0.60997 |
| error_0_lsb | 0 |
| vout_4095_v | 2.41038 |
| error_4095_lsb | 0 |
| vout_1365_v | 1.21036 |
| error_1365_lsb | 0.5762 |
| vout_2048_v | 1.51042 |
| error_2048_lsb | 0.0572 |
| vout_2047_v | 1.51001 |
| error_2047_lsb | 0.1247 |
| max_error_lsb | 0.5762 |
| offset_lsb | 22.687 |
| gain_error_pct | 0.0472 |
| supply_ma | 0.3843 |
| vdda_ma | 0.3842 |
| vddd_ma | 0.00019 |
| vref_ua | 2.001 |
| vcm_ua | -0.863 |
| sum_min_v | -0.2046 |
| sum_max_v | 1.492 |
| plate_min_v | -0.2025 |
| plate_max_v | 2.5443 |
| plate_over_vdda_v | -0.7557 |
| d1_top1_min_v | -0.0416 |
| d1_top1_max_v | 1.8433 |
| d1_top2_min_v | -0.0417 |
| d1_top2_max_v | 1.8432 |
| d1_bot_min_v | -0.0844 |
| d1_bot_max_v | 1.5436 |
| d2_top1_min_v | -0.055 |
| d2_top1_max_v | 2.5066 |
| d2_top2_min_v | -0.055 |
| d2_top2_max_v | 2.5066 |
| d2_bot_min_v | -0.2025 |
| d2_bot_max_v | 1.531 |
| csa_min_v | 0.2963 |
| csa_max_v | 2.5166 |
| csb_min_v | -0.0245 |
| csb_max_v | 1.8652 |
| cfa_min_v | 0.0505 |
| cfa_max_v | 1.5414 |
| cfb_min_v | 0.5512 |
| cfb_max_v | 2.5443 |
| hold_move_0_0_lsb | 0.1933 |
| hold_move_1_4095_lsb | 0.1592 |
| hold_move_2_1365_lsb | 0.182 |
| hold_move_3_2048_lsb | 0.2047 |
| hold_move_4_2047_lsb | 0.0227 |
| hold_move_lsb | 0.2047 |
| window_violations | 0 |
| overlap_violations | 0 |
| order_violations | 0 |
| pulse_errors | 0 |
| gap_min_ns | 19.7 |
| gap_max_ns | 20.4 |
| early_min_ns | 6.666 |
| early_max_ns | 8.494 |
| ls_delay_max_ns | 4.505 |
| skew_max_ns | 0.2753 |
| cpu_s | 1622.3 |

Rows as signoff sim judged them at this corner:

- row five_code_error_typical, met on the schematic: 0.5762 LSB (at most 1) at tt
- row five_code_error, met on the schematic: 0.5762 LSB (at most 1) at tt
- row five_code_error_stretch, missed on the schematic: 0.5762 LSB (at most 0.5) at tt
- row supply_current, met on the schematic: 0.3843 mA (at most 0.45) at tt
- row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'model_gap_lsb = number' was printed (only: vout_0_v, error_0_lsb, vout_4095_v, error_4095_lsb, vout_1365_v, error_1365_lsb, vout_2048_v, error_2048_lsb and 52 more); see build/record/fivecode_tt_samples_3_seed_1/spec/fivecode/tt/command.log
- row gate_windows, met on the schematic: 0 (at most 0) at tt
- row gate_overlaps, met on the schematic: 0 (at most 0) at tt
- row gate_order, met on the schematic: 0 (at most 0) at tt
- row gate_pulses, met on the schematic: 0 (at most 0) at tt
- row phase_gap, met on the schematic: 19.7 ns (at least 10) at tt
- row early_edge, met on the schematic: 6.666 ns (at least 5) at tt
- row level_shift_delay, met on the schematic: 4.505 ns (at most 20) at tt
- row hold_move, missed on the schematic: 0.2047 LSB (at most 0.1) at tt
- row plate_low, met on the schematic: -0.2025 V (at least -0.3) at tt
- row plate_high, met on the schematic: -0.7557 V (at most 0.3) at tt

Mismatch samples (kit mismatch models on, on top of the skew):

| sample | error_0_lsb | error_4095_lsb | error_1365_lsb | error_2048_lsb | error_2047_lsb | max_error_lsb |
|---|---|---|---|---|---|---|
| 10001 | 0 | 0 | 0.5838 | 0.08 | 0.1475 | 0.5838 |
| 10002 | 0 | 0 | 0.5776 | 0.0924 | 0.1373 | 0.5776 |
| 10003 | 0 | 0 | 0.558 | 0.072 | 0.1168 | 0.558 |
