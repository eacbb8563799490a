# Memory run at tt

Made by `make memory` on commit f7e7c59 (a clean clone, `signoff sim signoff/athel.toml memory --corner tt`).
Schematic, controller co-simulated in Icarus, one thread for each of the three runs, 7,333 CPU s in all.
Each run starts from reset and converts its words back to back without reset. A first frame is the
first conversion after the word changed, and the refresh frame is the next conversion of the same
word. Both are averaged over their hold, from one cycle after h4 to cycle 16 of the next frame, so
each window spans the next frame's clear.

| previous word | word | first frame (V) | refresh frame (V) | difference (LSB) |
|---|---|---|---|---|
| 0 | 4095 | 2.410340 | 2.410500 | -0.364 |
| 4095 | 4095 | 2.410500 | 2.410500 | +0.000 |
| 4095 | 0 | 0.610097 | 0.609931 | +0.378 |
| 0 | 0 | 0.609931 | 0.609931 | +0.000 |
| 2048 | 4095 | 2.410440 | 2.410500 | -0.137 |

Worst difference after a change 0.378 LSB, against 0.1 LSB: a miss. The first frame after a change
of the word keeps about 1e-4 of the step from the previous output.
