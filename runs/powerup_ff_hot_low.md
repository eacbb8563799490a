# powerup at ff_hot_low

Made by `sim benches/crossings.toml powerup --corner ff_hot_low --out /work/main/build/record/powerup_ff_hot_low` (make crossings) on commit 38d1cce, 2026-12-21. Schematic, controller run in Icarus and played into the transistors. Wall time 2 min.

A crossing corner of benches/crossings.toml.

| figure | value |
|---|---|
| vdda_first_vref_ua | 0.0001 |
| vdda_first_vcm_ua | 0 |
| vdda_first_start_us | 0 |
| vddd_first_vref_ua | 0 |
| vddd_first_vcm_ua | 0 |
| vddd_first_start_us | 0 |
| vref_absent_ua | 0.0001 |
| vcm_absent_ua | 0 |
| charging_gate_absent_v | 0 |
| start_later_us | 0 |
| cpu_s | 143.5 |
