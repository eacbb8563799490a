# powerup at ss_bcs

Made by `sim benches/crossings.toml powerup --corner ss_bcs --out /work/main/build/record/powerup_ss_bcs` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 8 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| vdda_first_vref_ua | 0 |
| vdda_first_vcm_ua | 0 |
| vdda_first_start_us | 0 |
| vdda_first_gate_first_ramp_v | 1.035 |
| vdda_first_gate_first_ramp_ns | 212.6 |
| vdda_first_gate_absent_v | 0 |
| vdda_first_gate_absent_ns | 0 |
| vdda_first_gate_later_ramp_v | 0 |
| vdda_first_gate_later_ramp_ns | 0 |
| vdda_first_following_absent_v | 3.3 |
| vddd_first_vref_ua | 0 |
| vddd_first_vcm_ua | 0 |
| vddd_first_start_us | 0 |
| vddd_first_gate_first_ramp_v | 0 |
| vddd_first_gate_first_ramp_ns | 0 |
| vddd_first_gate_absent_v | 0 |
| vddd_first_gate_absent_ns | 0 |
| vddd_first_gate_later_ramp_v | 0.284 |
| vddd_first_gate_later_ramp_ns | 0 |
| vddd_first_following_absent_v | 0 |
| vref_absent_ua | 0 |
| vcm_absent_ua | 0 |
| charging_gate_absent_v | 0 |
| gate_absent_v | 0 |
| gate_ramp_v | 1.035 |
| gate_ramp_ns | 212.6 |
| start_later_us | 0 |
| cpu_s | 181.5 |
