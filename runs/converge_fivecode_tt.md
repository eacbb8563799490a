# fivecode at tt: signed-off numerics against tighter ones

Made by make converge on commit 3b512db with uncommitted changes. Schematic, controller run in Icarus and played into the transistors. The tight run halves the step cap and divides reltol by 3.

| figure | signed off | tight | move |
|---|---|---|---|
| error_0_lsb | 0.0000 | 0.0000 | +0.0000 |
| error_4095_lsb | 0.0000 | 0.0000 | +0.0000 |
| error_1365_lsb | 0.3342 | 0.3412 | +0.0070 |
| error_2048_lsb | 0.2337 | 0.2509 | +0.0172 |
| error_2047_lsb | 0.2494 | 0.2642 | +0.0148 |
| max_error_lsb | 0.3342 | 0.3412 | +0.0070 |

Largest move 0.0172 LSB, within 0.05 LSB.
