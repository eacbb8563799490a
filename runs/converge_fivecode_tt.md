# fivecode at tt: signed-off numerics against tighter ones

Made by make converge on commit 38d1cce. Schematic, controller run in Icarus and played into the transistors. The tight run halves the step cap and divides reltol by 3.

| figure | signed off | tight | move |
|---|---|---|---|
| error_0_lsb | 0.0000 | 0.0000 | +0.0000 |
| error_4095_lsb | 0.0000 | 0.0000 | +0.0000 |
| error_1365_lsb | 0.4153 | 0.4092 | -0.0061 |
| error_2048_lsb | 0.3059 | 0.3014 | -0.0045 |
| error_2047_lsb | 0.3284 | 0.3238 | -0.0046 |
| max_error_lsb | 0.4153 | 0.4092 | -0.0061 |

Largest move 0.0061 LSB, within 0.05 LSB.
