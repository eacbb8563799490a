# flip at ss_cold: signed-off numerics against tighter ones

Made by make converge on commit 5c15e1d. Schematic, controller co-simulated in Icarus. The tight run halves the step cap and divides reltol by 3.

| figure | signed off | tight | move |
|---|---|---|---|
| flip_h1_lsb | 0.0273 | 0.0273 | +0.0000 |
| flip_h3_lsb | -0.1820 | -0.2048 | -0.0228 |
| flip_error_lsb | 0.1820 | 0.2048 | +0.0228 |

Largest move 0.0228 LSB, within 0.05 LSB.
