# flip at ss_cold: signed-off numerics against tighter ones

Made by make converge on commit 461cac0. Schematic, controller run in Icarus and played into the transistors. The tight run halves the step cap and divides reltol by 3.

| figure | signed off | tight | move |
|---|---|---|---|
| flip_h1_lsb | -0.0228 | -0.0228 | +0.0000 |
| flip_h3_lsb | -0.0228 | -0.0228 | +0.0000 |
| flip_error_lsb | 0.0228 | 0.0228 | +0.0000 |

Largest move 0.0000 LSB, within 0.05 LSB.
