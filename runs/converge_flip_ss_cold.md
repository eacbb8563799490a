# flip at ss_cold: signed-off numerics against tighter ones

Made by make converge on commit 3b512db with uncommitted changes. Schematic, controller run in Icarus and played into the transistors. The tight run halves the step cap and divides reltol by 3.

| figure | signed off | tight | move |
|---|---|---|---|
| flip_h1_lsb | -0.0303 | -0.0278 | +0.0025 |
| flip_h3_lsb | 0.1161 | 0.1161 | +0.0000 |
| sample_h1_lsb | 0.0034 | 0.0032 | -0.0002 |
| sample_h3_lsb | 0.1179 | 0.1183 | +0.0004 |
| flip_error_lsb | 0.1179 | 0.1183 | +0.0004 |

Largest move 0.0025 LSB, within 0.05 LSB.
