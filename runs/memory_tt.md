# Memory run at tt

Made by `make memory` on commit 461cac0 (`signoff sim signoff/athel.toml memory --corner tt`), with
the gain-boosted OTA. Schematic, controller run in Icarus and played into the transistors, one
thread for each of the three runs, 3,259 CPU s in all. Each run starts from reset and converts its
words back to back without reset. A first frame is the first conversion after the word changed,
and the refresh frame is the next conversion of the same word. Both are averaged over their hold,
from one cycle after h4 to cycle 16 of the next frame, so each window spans the next frame's clear.

| previous word | word | first frame (V) | refresh frame (V) | difference (LSB) |
|---|---|---|---|---|
| 0 | 4095 | 2.410290 | 2.410330 | -0.091 |
| 4095 | 4095 | 2.410330 | 2.410330 | +0.000 |
| 4095 | 0 | 0.609019 | 0.608982 | +0.084 |
| 0 | 0 | 0.608982 | 0.608982 | +0.000 |
| 2048 | 4095 | 2.410320 | 2.410330 | -0.023 |

Worst difference after a change 0.091 LSB, within 0.1 LSB. The first record (commit f7e7c59, with
the OTA before its gain boosting) gave 0.378 LSB.
