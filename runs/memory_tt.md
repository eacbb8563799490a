# memory at tt

Made by `sim signoff/athel.toml memory --corner tt --out /work/main/build/record/memory_tt` (make memory) on commit 3eca5af with uncommitted changes, 2026-12-22. Schematic, controller run in Icarus and played into the transistors. Wall time 66 min.

Words back to back without reset, each run from reset: 0, 4095, 4095; 4095, 0, 0; 2048, 4095. The first frame after each change must match the next refresh frame within 0.1 LSB.

| figure | value |
|---|---|
| memory_worst_lsb | 0.0705 |
| cpu_s | 4453.5 |

As the bench printed it:

| previous word | word | first frame (V) | refresh frame (V) | difference (LSB) |
|---|---|---|---|---|
| 0 | 4095 | 2.408013 | 2.408041 | -0.064 |
| 4095 | 4095 | 2.408041 | 2.408042 | -0.002 |
| 4095 | 0 | 0.606802 | 0.606771 | +0.071 |
| 0 | 0 | 0.606772 | 0.606774 | -0.006 |
| 2048 | 4095 | 2.408035 | 2.408041 | -0.014 |
