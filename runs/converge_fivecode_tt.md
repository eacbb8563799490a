# fivecode at tt: signed-off numerics against tighter ones

Made by make converge on commit 5c15e1d. Schematic, controller co-simulated in Icarus. The tight run halves the step cap and divides reltol by 3.

| figure | signed off | tight | move |
|---|---|---|---|
| error_0_lsb | 0.0000 | 0.0000 | +0.0000 |
| error_4095_lsb | 0.0000 | 0.0000 | +0.0000 |
| error_1365_lsb | 0.5762 | 0.5686 | -0.0076 |
| error_2048_lsb | 0.0572 | 0.0743 | +0.0171 |
| error_2047_lsb | 0.1247 | 0.1190 | -0.0057 |
| max_error_lsb | 0.5762 | 0.5686 | -0.0076 |

Largest move 0.0171 LSB, within 0.05 LSB.
