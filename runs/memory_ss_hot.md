# memory at ss_hot

Made by `sim signoff/athel.toml memory --corner ss_hot --out /work/main/build/record/memory_ss_hot` (make memory) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 65 min.

Words back to back without reset, each run from reset: 0, 4095, 4095; 4095, 0, 0; 2048, 4095. The first frame after each change must match the next refresh frame within 0.1 LSB.

| figure | value |
|---|---|
| memory_worst_lsb | 0.0341 |
| cpu_s | 4335.8 |

As the bench printed it:

| previous word | word | first frame (V) | refresh frame (V) | difference (LSB) |
|---|---|---|---|---|
| 0 | 4095 | 2.407588 | 2.407600 | -0.027 |
| 4095 | 4095 | 2.407602 | 2.407602 | +0.000 |
| 4095 | 0 | 0.606490 | 0.606477 | +0.029 |
| 0 | 0 | 0.606479 | 0.606477 | +0.005 |
| 2048 | 4095 | 2.407615 | 2.407600 | +0.034 |
