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
| 18 | h1: vout and Cs's left plate preset to vref in the gap before phi1, with Cs's right plate held at vcm, then DAC1 flipped around the OTA, Cs samples vout, Cf reset | h2: Cs transferred onto Cf |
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
| samp | phi1 | Cs sampling, output and Cs preset, Cf cut off (h1 and h3) |
| s1 | phi2 | S1 charge sharing (cycles 5 to 17) |
| xfer | phi2 | Cs transfer (h2 and h4) |

S* is closed in phi2 and from the rising clk edge of every cycle without a flip, and opens at the
falling clk edge, ahead of phi1. In a flip cycle it follows phi2 alone.

## Layout

The DAC core (`dac_core`, one for each DAC) is drawn by `design/layout/dac_core.py`, a gdstk script
that places the kit's cap_cmim, nmosHV, pmosHV, ptap1 and ntap1 PCells through the klayout module
and draws the wiring itself. `make layout` writes `build/gds/dac_core.gds`, and `signoff/athel.toml`
names it, so every whole-circuit run simulates the core as extracted by signoff (capacitance only).
`signoff/dac_core.toml` checks the core alone: the kit's DRC, LVS against `design/dac_core.spice`,
and the systematic epsilon of the extracted pair at the four corners (`pair`).

![DAC core layout](doc/plots/dac_core_layout.png)

The picture is generated by `make plots` (`design/layout/render.py`, KLayout's own rendering with
the kit's layer colours) from the layout of the same commit.

C1 (A) and C2 (B) are four 0.75 pF units each in one row, ABBABAAB, so both have their centroid at
the middle of the row in both axes. A ring of 22 dummy units with both plates on vss surrounds the
row. Every A unit taps up into a bus that runs alone in the channel above the row, and every B unit
down into the channel below, so a half turn about the middle of the row maps C1 and its wiring onto
C2 and its wiring. A metal5 shield on vss runs between each bus and the row and in every gap of the
row. The common bottom plate is strapped on topmetal2 along the row's axis.

The switches sit left of the array, in a strip that is mirrored about the same axis. The plate
switches of C1 lie above the axis and those of C2 below. S1's nmos and pmos lie on the axis, their
gates contacted at both ends, and each plate leaves its switch at the far end, so that the vias of
the two plates never face each other. S* and the bottom plate's flip switch sit at the left end,
where the summing node leaves. Every gate and supply line runs as a pair of mirrored tracks joined
by a connector, and every track runs past all of the S1 plate straps, so that both plates cross the
same lines.

| Port | Layer | Port | Layer |
|---|---|---|---|
| top1, top2 | metal5 bus | vref, vout, vss, vdda | metal4 connector |
| bot | topmetal2 strap | s1, s1b, sstar, flip, flipb | metal4 connector |
| sum | metal1 | c1ref, c1refb, c1gnd, c2ref, c2refb, c2gnd | metal3 track |

The core is 332 um by 79 um, 26,090 um² (`dac_core.area_um2` from `signoff run
signoff/dac_core.toml`, layout of commit 2dff1b3). Its extraction gives each plate 89 fF to vss,
bot 40 fF to vss and 6.6 fF to each plate, and 0.22 fF from top1 to top2. The pair bench reads an
epsilon of -0.0032 to -0.0039% over the four corners on the extracted core, within the 0.1% of its
row.

On the extracted core the five codes give 0.86, 0.92, 0.87 and 2.20 LSB at tt, ss_hot, ss_cold and
ff_cold, and the held output moves by 0.47 to 0.60 LSB (scratch `signoff sim` runs of the layout of
commit 2dff1b3). In the five codes, ff devices at 3.6 V miss at 85 C as well as at -20 C (ff_cold),
and the held output misses at every corner. The design notes (drawn DAC core) trace the miss at
ff_cold and the held output's to couplings between the plates and vout, and both rows stand in
`signoff/pending`.

## Results

Every figure below is from the schematic (transistors with estimated wire loads and junction
areas) unless it says model, and was printed by a full `signoff run signoff/athel.toml` on a clean
clone of commit 3eca5af (eight cores, one thread for each simulation, with the record runs below
sharing the machine, so its CPU times are high), before the core was drawn. Since then every
whole-circuit run simulates the extracted core (see Layout above).

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| five-code error, end-point line (LSB) | 0.33 | 0.12 | 0.19 | 0.44 | 1 | schematic, `fivecode` |
| errors of 1365, 2048, 2047 (LSB) | 0.33, 0.23, 0.25 | 0.12, 0.03, 0.02 | 0.19, 0.06, 0.07 | 0.44, 0.33, 0.39 |  | schematic, `fivecode` |
| offset at code 0 (LSB), gain error (%) | 15.4, 0.09 | 14.7, 0.09 | 14.1, 0.08 | 15.7, 0.11 |  | schematic, `fivecode` |
| supply current, vdda + vddd (mA) | 0.418 | 0.415 | 0.323 | 0.441 | 0.45 at tt | schematic, `fivecode` |
| vref and vcm currents (uA) | 3.0, -0.9 | 3.1, -0.9 | 3.2, -0.9 | 2.8, -0.8 |  | schematic, `fivecode` |
| summing node, lowest and highest (V) | 0.02, 1.64 | 0.02, 1.57 | -0.04, 1.63 | 0.04, 1.66 |  | schematic, `fivecode` |
| capacitor plates, lowest and highest (V) | -0.17, 2.59 | -0.16, 2.57 | -0.15, 2.57 | -0.18, 2.61 | -0.3, vdda + 0.3 | schematic, `fivecode` |
| largest move of a held vout until the next h1 (LSB) | 0.06 | 0.05 | 0.04 | 0.06 | 0.1 | schematic, `fivecode` |
| Cf voltage near the end of any h1 reset (LSB) | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.05 | schematic, `fivecode` |
| Cs voltage as the preset ends, lowest (V) | 1.12 | 1.02 | 1.11 | 1.16 | 1.2 ideal | schematic, `fivecode` |
| five-code run, CPU s | 1,516 | 1,457 | 1,591 | 1,570 | 1,200 in the plan | schematic, `fivecode` |
| gate drives outside their window, overlaps, order, pulse errors | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0, 0, 0, 0 | 0 | schematic, `fivecode` |
| shortest phase gap, shortest early edge (ns) | 19.7, 7.4 | 23.4, 8.8 | 23.9, 8.9 | 16.1, 6.0 | 10, 5 | schematic, `fivecode` |
| slowest level shifter (ns) | 4.4 | 8.5 | 6.1 | 2.9 | 20 | schematic, `fivecode` |
| preset off ahead of phi1 (ns) | 0.45 | 0.46 | 0.40 | 0.43 |  | schematic, `fivecode` |
| h1/h3 flip: vout at the phi1e edge and Cs sample, worst (LSB) | 0.074 | 0.105 | 0.118 | 0.056 | 0.2 | schematic, `flip` |
| vref current with one supply absent (uA), gate lines (V), start after the later supply (us) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 1, 0.5, 10 | schematic, `powerup` |
| OTA phase margin, lowest configuration (deg) | 61.4 | 60.1 | 61.3 | 62.6 | 55 | schematic, `loop` |
| OTA open-loop gain at 1 Hz, lowest over 0.6 to 2.4 V (dB) | 106.0 | 102.8 | 114.4 | 93.7 | 85 in the budget | schematic, `loop` |
| bias start-up after vdda at 90% (us) | 0 | 0 | 0 | 0 | 10 | schematic, `startup` |
| output noise at 85 C (uV rms) | 130.6 | 131.9 | 131.9 | 130.6 | 120 | estimate from .noise, `noise` |
| controller mismatches, all 4096 codes | 0 | | | | 0 | Icarus, `ctrl` |
| controller outputs unknown after reset | 0 | | | | 0 | Icarus, `ctrl` |
| residual epsilon squared at epsilon 0.0025, 4096 codes (LSB) | 0.023 | | | | | model, `make budget` |

When vddd is lost with vdda up, in bit 0 of a conversion (`vddd_loss`, the same run, with ss_cold
from a run of commit 3b512db), the vref current stays below 10 pA and no vref and vss gate of one
plate are on together (2.6 mV at most). The level shifters hold their last state, which the frame
allows, until their clamps act 0.66 ms (ss_hot), 1.3 ms (ff_cold), 7.8 ms (tt) or 1.6 s (ss_cold)
after vddd is gone.

The five-code runs took 1,457 to 1,591 CPU s in that run, and the whole run 10,311 CPU s (172 CPU
minutes), because the record runs shared the machine. In the sign-off run of `.ci/run` at commit
01e0fe5, on the same circuit, they took 1,340 to 1,446 CPU s and the whole run 9,374 CPU s (156 CPU
minutes), within the 200 CPU minutes that let it end within 100 minutes on two cores. Alone on an
idle machine the five-code run at tt took 1,204 CPU s, at the plan's 1,200 s, against 1,027 to
1,062 s in the sign-off run of commit b3fdaf1 (`five_code_run_time` in `signoff/pending`).

Records made outside CI, each under `runs/` with the commit that made it, are in the table below.

| Record | Make target, commit | Figures |
|---|---|---|
| split jumps, 2730 to 2731 and 2047 to 2048 | `make splitjump`, 3eca5af | steps of 0.91 and 0.98 LSB at tt, 0.98 and 1.00 LSB at ss_hot, against 1 ± 0.3 LSB |
| words back to back without reset | `make memory`, 3eca5af | first frames within 0.071 LSB (tt) and 0.034 LSB (ss_hot) of their refresh frames (0.1). On the drawn core this record fails: the first frame after a full-scale change misses its refresh frame by far more than 0.1 LSB, because each top plate couples to vout, and a reset does not clear it. The figures are of the schematic core. |
| half the step cap and a third of reltol | `make converge`, 3b512db | five codes at tt move by at most 0.017 LSB, the flip at ss_cold by 0.0025 LSB (0.05) |
| crossing corners | `make crossings`, 3eca5af | every block works, five codes within 0.07 to 0.38 LSB, flip within 0.11 LSB, early edge 5.54 ns at ff, 3.0 V, 85 C; misses: noise 134.0 uV there and 122.3 uV at ss on bcs passives, held vout moves 0.21 LSB at ff, 3.0 V, 85 C |
| full-scale steps, plate extremes | `make excursion`, b5a305f | -0.16 to 2.53 V at ss_hot, -0.24 to 2.56 V at ff_cold |
| kit mismatch models, three samples | `make mismatch`, 69fa383 | five codes at tt within 0.558 to 0.584 LSB |

The records of commits 3eca5af and 3b512db, which have the same circuit, were made with only documents and comments changed beside them. The
excursion and mismatch records are older than the output cycles of commit fc2e872 and have not been
made again.

Every open item is listed in `signoff/pending` with its reason.

## Use

The main job, the five codes 0, 4095, 1365, 2048 and 2047 converted by the whole circuit at the
typical corner, with both capacitor pairs skewed to epsilon 0.0025:

    make fivecode

`signoff sim` exits non-zero when any row that the bench feeds is missed or has no figure.
`fivecode` also feeds model_agreement, whose model gap it does not print until the model is built,
so `make fivecode` ends in "make: *** Error 1" even where every printed row is met. Read the rows
that it prints, not its exit status.

The tests, which CI runs from `.ci/run`:

    make check

`make check` builds the controller for Icarus and the DAC core's layout, runs the Python tests,
prints `signoff/pending` and then runs `signoff run` on `signoff/dac_core.toml` and
`signoff/athel.toml`. The project needs the `signoff` command (the
project's sign-off tool), ngspice with its Icarus co-simulation library, Icarus Verilog, Magic,
Netgen, KLayout with its Python module, the Python package gdstk and the IHP SG13G2 PDK under
`PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF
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
figure moves, `make memory` converts words back to back without reset at tt and ss_hot, `make splitjump` converts
2730, 2731, 2047 and 2048 with the end points at tt and ss_hot, `make excursion` converts 0 then
4095, 0 then 2731 and 0 then 3413 at ss_hot and ff_cold, and `make mismatch` converts the five
codes at tt with the kit's mismatch models on for three samples, and `make codes24` converts 0, 4095,
1365, 2731 and both sides of every major carry, each from reset, at tt from benches/codes24.toml, which
adds that one bench to signoff/athel.toml outside signoff/, so CI does not run it. Each records its
result under `runs/`.
