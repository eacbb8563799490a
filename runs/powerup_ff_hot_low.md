# powerup at ff_hot_low

Made by `sim benches/crossings.toml powerup --corner ff_hot_low --out /work/main/build/record/powerup_ff_hot_low` (make crossings) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 8 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| vdda_first_vref_ua | 0.0001 |
| vdda_first_vcm_ua | 0 |
| vdda_first_start_us | 0 |
| vdda_first_gate_first_ramp_v | 0.6864 |
| vdda_first_gate_first_ramp_ns | 98.9 |
| vdda_first_gate_absent_v | 0 |
| vdda_first_gate_absent_ns | 0 |
| vdda_first_gate_later_ramp_v | 0 |
| vdda_first_gate_later_ramp_ns | 0 |
| vdda_first_following_absent_v | 3 |
| vddd_first_vref_ua | 0 |
| vddd_first_vcm_ua | 0 |
| vddd_first_start_us | 0 |
| vddd_first_gate_first_ramp_v | 0 |
| vddd_first_gate_first_ramp_ns | 0 |
| vddd_first_gate_absent_v | 0 |
| vddd_first_gate_absent_ns | 0 |
| vddd_first_gate_later_ramp_v | 0.3185 |
| vddd_first_gate_later_ramp_ns | 0 |
| vddd_first_following_absent_v | 0 |
| vref_absent_ua | 0.0001 |
| vcm_absent_ua | 0 |
| charging_gate_absent_v | 0 |
| gate_absent_v | 0 |
| gate_ramp_v | 0.6864 |
| gate_ramp_ns | 98.9 |
| start_later_us | 0 |
| cpu_s | 172.4 |
