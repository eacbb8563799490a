# ATHEL

ATHEL is a 12-bit quasi-passive switched-capacitor DAC, hard IP for IHP SG13G2. Its analog part uses
sg13_hv devices on a 3.3 V supply (3.0 to 3.6 V), and its controller uses the kit's standard cells on
1.2 V. A 12-bit word y is split into y = x1 + x2, where x1 and x2 are both members of the set whose
first-order capacitor mismatch can be cancelled by a compensating switching sequence (Rombouts,
Weyten, Raman and Audenaert, "Capacitor Mismatch Compensation for the Quasi-Passive
Switched-Capacitor DAC", IEEE Transactions on Circuits and Systems I, 1998). Two serial
two-capacitor DACs convert x1 and x2 at the same time, LSB first, and a summing integrator adds the
two voltages through one shared sampling capacitor Cs, so the sum does not depend on any capacitor
ratio. The output is 0.6 V + y × 1.8 V / 4096, held on a 5 pF load, at 100 kS/s from a 2 MHz clock.

```
            clk rst_n strobe y[11:0]                      vref (1.8 V)     vcm (0.6 V)
                     |                                       |                |
             +-------v--------+ ctl[12:0],    +----------+   |   +--------+   |
  vddd 1.2 V |  athel_ctrl    | phase_clk     |level_    |   +-->| dac_core| x1 (DAC1)
             |  split, t1, t2 |-kit inverters>|shift x14,|   |   +--------+---+
             |  20-cycle frame|               |latching  |   +-->| dac_core| x2 (DAC2)
             +----------------+               +--+----+--+       +--------+---+ sum, vout
                                     phase clock |    | enables        |
                                         +-------v----+-----+   +----v---------------+
                                         | clkgen (phi1,    |   | summer: Cs, Cf,    |
                                         | phi1e, phi2,     |-->| gates, vout preset |
                                         | phi2e, pre,      |   +----+---------------+
                                         | sample)          |        |
                                         +---------+--------+   +----v----+    vout
                                         | drivers: pass    |   |   ota   |--------> 5 pF
                                         | gates per switch |   +----^----+
                                         +------------------+        | bias
                                                                +----+----+
                                                                |  bias   |
                                                                +---------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.3 V (3.0 to 3.6 V) | analog supply, sg13_hv devices only |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | controller supply, kit standard cells |
| vss | ground | 0 V | one ground for both domains |
| vref | input | 1.8 V | DAC reference and output preset |
| vcm | input | 0.6 V | integrator reference and output offset |
| vout | output | 0.6 to 2.4 V | 0.6 V + y × 1.8 V / 4096 into 5 pF, valid in the 18 hold cycles |
| clk | input | vddd | 2 MHz, 50% duty |
| rst_n | input | vddd | asynchronous reset, released synchronously |
| strobe | input | vddd | one clk cycle wide, latches y at the rising edge |
| y[11:0] | input | vddd | word to convert |

## Operation

A conversion frame is 20 clock cycles, numbered from the strobe. phi1 is active while clk is high and
phi2 while clk is low.

| Cycles | phi1 | phi2 |
|---|---|---|
| 0 to 4 | y is latched, split into x1 (the smaller member) and x2, and both switching vectors are computed | previous output held |
| 5 | C1 and C2 of both DACs cleared to vss | S1 closed |
| 6 to 17 | bit i = cycle - 6, LSB first: C1 (t = +1) or C2 (t = -1) charged to vref or vss, S* opened at the falling clk edge, ahead of phi1 | S1 shares the charge |
| 18 | h1: vout and Cs preset to vref in the gap before phi1, DAC1 flipped around the OTA, Cs samples vout, Cf reset | h2: Cs transferred onto Cf |
| 19 | h3: preset, DAC2 flipped, Cs samples | h4: Cs added onto Cf, vout = vcm + (Cs/Cf)(V1 + V2) |

Without a new strobe, a refresh frame starts 20 cycles after the last one and converts the held
word again. A strobe inside a frame latches y for the next frame.

The controller (rtl/athel_ctrl.sv) drives 13 switch enables and the phase clock. Each enable passes
a kit inverter and a level shifter whose latch is transparent only in the opposite phase, and each
switch gate follows its phase line through a pass gate while its enable is high. The phi1 enables
are launched by falling-edge registers in the middle of the previous cycle, and the phi2 enables at
the rising edge of their own cycle, so no enable changes near the edge that closes its latch. The
phase clock is clk gated by a latch in the controller: it runs in cycles 5 to 19 of every frame and
in cycle 0 of the next, where h4 ends, and the four phases rest in phi2 (S* closed, Cf across the
OTA) in cycles 1 to 4, in reset and before the first strobe.

| Enable | Class | Switches |
|---|---|---|
| d1_c1ref, d1_c1gnd, d1_c2ref, d1_c2gnd | phi1 | DAC1 charging gates |
| d1_flip | phi1 | DAC1 flip (h1) and the Cf reset |
| d2_c1ref, d2_c1gnd, d2_c2ref, d2_c2gnd | phi1 | DAC2 charging gates |
| d2_flip | phi1 | DAC2 flip (h3) |
| samp | phi1 | Cs sampling, output preset, Cf cut off (h1 and h3) |
| s1 | phi2 | S1 charge sharing (cycles 5 to 17) |
| xfer | phi2 | Cs transfer (h2 and h4) |

S* is closed in phi2 and from the rising clk edge of every cycle without a flip, and opens at the
falling clk edge, ahead of phi1. In a flip cycle it follows phi2 alone.

## Results

Every figure below is from the schematic (transistors with estimated wire loads and junction
areas) unless it says model, and was printed by the full `signoff run signoff/athel.toml` of
`.ci/run` on a clean clone of commit b3fdaf1 (eight cores, one thread for each simulation). Nothing
is extracted from a layout yet.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| five-code error, end-point line (LSB) | 0.42 | 3.36 | 0.90 | 0.46 | 1 | schematic, `fivecode` |
| errors of 1365, 2048, 2047 (LSB) | 0.42, 0.29, 0.31 | 3.36, 1.57, 1.98 | 0.77, 0.87, 0.90 | 0.46, 0.26, 0.31 |  | schematic, `fivecode` |
| offset at code 0 (LSB), gain error (%) | 20.4, 0.10 | 18.7, 0.03 | 17.9, 0.05 | 22.5, 0.11 |  | schematic, `fivecode` |
| supply current, vdda + vddd (mA) | 0.419 | 0.416 | 0.324 | 0.442 | 0.45 at tt | schematic, `fivecode` |
| vref and vcm currents (uA) | 2.0, -0.9 | 2.1, -0.9 | 2.1, -0.9 | 1.9, -0.8 |  | schematic, `fivecode` |
| summing node, lowest and highest (V) | -0.21, 1.49 | -0.13, 1.48 | -0.24, 1.49 | -0.24, 1.50 |  | schematic, `fivecode` |
| capacitor plates, lowest and highest (V) | -0.21, 2.54 | -0.16, 2.53 | -0.24, 2.53 | -0.24, 2.55 | -0.3, vdda + 0.3 | schematic, `fivecode` |
| largest move of a held vout until the next h1 (LSB) | 0.07 | 0.05 | 0.05 | 0.07 | 0.1 | schematic, `fivecode` |
| five-code run, CPU s | 1,027 | 1,001 | 1,060 | 1,062 | 1,200 in the plan | schematic, `fivecode` |
| gate drives outside their window, overlaps, order, pulse errors | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0 at ff_cold | schematic, `fivecode` |
| shortest phase gap, shortest early edge (ns) | 19.7, 6.7 | 23.4, 8.0 | 23.9, 8.1 | 16.1, 5.4 | 10, 5 at ff_cold | schematic, `fivecode` |
| slowest level shifter (ns) | 4.4 | 8.2 | 6.1 | 2.9 | 20 at ff_cold | schematic, `fivecode` |
| preset off ahead of phi1 (ns) | 0.58 | 0.63 | 0.54 | 0.53 |  | schematic, `fivecode` |
| h1/h3 settling error at the phi1e edge (LSB) | | | 0.023 | | 0.2 | schematic, `flip` |
| vref current with one supply absent (uA), start after the later supply (us) | 0, 0 | | | | 1, 10 | schematic, `powerup` |
| OTA phase margin, lowest configuration (deg) | 61.9 | 60.3 | 61.7 | 63.3 | 55 | schematic, `loop` |
| OTA open-loop gain at 1 Hz, lowest over 0.6 to 2.4 V (dB) | 106.0 | 102.8 | 114.4 | 93.7 | 85 in the budget | schematic, `loop` |
| bias start-up after vdda at 90% (us) | 0 | 0 | 0 | 0 | 10 | schematic, `startup` |
| output noise at 85 C (uV rms) | 127.0 | 128.5 | 128.5 | 126.8 | 120 | estimate from .noise, `noise` |
| controller mismatches, all 4096 codes | 0 | | | | 0 | Icarus, `ctrl` |
| controller outputs unknown after reset | 0 | | | | 0 | Icarus, `ctrl` |
| residual epsilon squared at epsilon 0.0025, 4096 codes (LSB) | 0.023 | | | | | model, `make budget` |

The whole sign-off run took 1,080 s of wall time and 4,686 CPU s (78 CPU minutes) on eight cores,
within the 200 CPU minutes that let it end within 100 minutes on two. The CPU time of a run
depends on the load of the machine. The five-code run of commit 44c89a3, whose steps differ from
these by less than 0.2%, took 1,541 to 1,638 CPU s in its own sign-off run, and the loop deck then
swept the OTA's open loop at 8,000 points.

Records made outside CI, each under `runs/` with the commit that made it, are in the table below. All but the excursion and
mismatch records have the gain-boosted OTA, and all were made before the slow complements of samp
and d1_flip, which move no five-code error by more than 0.02 LSB.

| Record | Make target, commit | Figures |
|---|---|---|
| split jumps, 2730 to 2731 and 2047 to 2048 | `make splitjump`, 461cac0 | steps of 0.82 and 0.98 LSB at tt, -0.55 and 0.52 LSB at ss_hot, against 1 ± 0.3 LSB |
| full-scale steps, plate extremes | `make excursion`, b5a305f | -0.16 to 2.53 V at ss_hot, -0.24 to 2.56 V at ff_cold |
| half the step cap and a third of reltol | `make converge`, 38d1cce and 461cac0 | five codes at tt move by at most 0.0061 LSB, the flip at ss_cold by 0.0000 LSB |
| words back to back without reset | `make memory`, 461cac0 | first frames within 0.091 LSB of their refresh frames (0.1) |
| kit mismatch models, three samples | `make mismatch`, 69fa383 | five codes at tt within 0.558 to 0.584 LSB |
| crossing corners | `make crossings`, 38d1cce (loop 42ca2da) | every block works; at ff, 3.0 V, 85 C the noise estimate is 130.1 uV and the early edge leads by 4.96 ns, and at ff on wcs passives the h3 flip leaves 0.273 LSB, three misses |

At ss_hot code 4095 comes out about 1.2 mV short in the h3 flip and the h4 transfer, for a cause
not found yet. Every open item is listed in `signoff/pending` with its reason.

## Use

The main job, the five codes 0, 4095, 1365, 2048 and 2047 converted by the whole circuit at the
typical corner, with both capacitor pairs skewed to epsilon 0.0025:

    make fivecode

The tests, which CI runs from `.ci/run`:

    make check

`make check` builds the controller for Icarus, runs the Python tests and then `signoff run
signoff/athel.toml`, and prints `signoff/pending`. The project needs the `signoff` command (the
project's sign-off tool), ngspice with its Icarus co-simulation library, Icarus Verilog and the
IHP SG13G2 PDK under `PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF
PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in
`signoff/pending` with its reason.

The controller takes no input from the analog part, so each whole-circuit bench runs it first,
alone in ngspice through d_cosim on the bench's own inputs, and plays its outputs into the
transistor deck as piecewise-linear sources with the output bridge's edges. The transistor deck
then has no event nodes, which saves a third of the run time and gives the same figures as the
co-simulation (see the design notes).

The project must sit in a path without capital letters, because ngspice lowers the text of its decks,
the path of the co-simulated controller included. The whole-circuit benches stop with an error
otherwise.

Other targets: `make budget` prints the error budget, `make converge` reruns the five codes at tt
and the flip at ss_cold with half the step cap and a third of reltol and records how far each
figure moves, `make memory` converts words back to back without reset, `make splitjump` converts
2730, 2731, 2047 and 2048 with the end points at tt and ss_hot, `make excursion` converts 0 then
4095, 0 then 2731 and 0 then 3413 at ss_hot and ff_cold, and `make mismatch` converts the five
codes at tt with the kit's mismatch models on for three samples. Each records its result under
`runs/`.
