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
             +-------v--------+   ctl[15:0]   +----------+   |   +--------+   |
  vddd 1.2 V |  athel_ctrl    |--kit buffers->|level_    |   +-->| dac_core| x1 (DAC1)
             |  split, t1, t2 |               |shift x17 |   |   +--------+---+
             |  20-cycle frame|               +----+-----+   +-->| dac_core| x2 (DAC2)
             +----------------+                    |             +--------+---+ sum, vout
                                         +---------v--------+        |
                                 clk --->| clkgen (phi1,    |   +----v---------------+
                                         | phi1e, phi2,     |-->| summer: Cs, Cf,    |
                                         | phi2e, pre)      |   | gates, vout preset |
                                         +---------+--------+   +----+---------------+
                                                   |                 |
                                         +---------v--------+   +----v----+    vout
                                         | drivers: latches |   |   ota   |--------> 5 pF
                                         | and gate drives  |   +----^----+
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
| 6 to 17 | bit i = cycle - 6, LSB first: C1 (t = +1) or C2 (t = -1) charged to vref or vss, S* opened early on phi1e | S1 shares the charge |
| 18 | h1: vout and Cs preset to vref in the gap before phi1, DAC1 flipped around the OTA, Cs samples vout, Cf reset | h2: Cs transferred onto Cf |
| 19 | h3: preset, DAC2 flipped, Cs samples | h4: Cs added onto Cf, vout = vcm + (Cs/Cf)(V1 + V2) |

Without a new strobe, a refresh frame starts 20 cycles after the last one and converts the held
word again. A strobe inside a frame latches y for the next frame.

The controller (rtl/athel_ctrl.sv) drives 16 switch enables. Each passes a kit buffer, a level
shifter and a latch that is transparent only in the opposite phase. The phi1 enables are launched by
falling-edge registers in the middle of the previous cycle, and the phi2 enables at the rising edge
of their own cycle, so no enable changes near the edge that closes its latch.

## Results

Every figure below is from the schematic (transistors with estimated wire loads and junction
areas) unless it says model. The figures of the table were printed by the full `signoff run
signoff/athel.toml` in CI at commit 72313ac, before the 2 ns step cap of the whole-circuit decks
(see the design notes, run time), except the rows marked with the step cap. The flip error was
printed by `signoff sim` at ss_cold, and the gate figures come from a copy of the sign-off deck of
the gate bench at ff_cold with the cap, read by the bench's own checker. Nothing is extracted from a layout yet.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit | Source |
|---|---|---|---|---|---|---|
| five-code error (LSB) | time limit | time limit | solver stop | solver stop | 1 | schematic, `fivecode` |
| supply current, vdda + vddd (mA) | time limit | | | | 0.45 | schematic, `fivecode` |
| OTA phase margin, lowest configuration (deg) | 65.5 | 64.3 | 65.8 | 65.5 | 55 | schematic, `loop` |
| OTA open-loop gain, lowest over 0.6 to 2.4 V (dB) | 70.0 | 63.8 | 73.1 | 71.4 | 85 in the budget | schematic, `loop` |
| bias start-up after vdda at 90% (us) | 0 | 0 | 0 | 0 | 10 | schematic, `startup` |
| output noise at 85 C (uV rms) | 123.7 | 124.4 | 124.4 | 124.3 | 120 | estimate from .noise, `noise` |
| controller mismatches, all 4096 codes | 0 | | | | 0 | Icarus, `ctrl` |
| controller outputs unknown after reset | 0 | | | | 0 | Icarus, `ctrl` |
| vref current with one supply absent (uA) | 0.000 | | | | 1 | schematic, `powerup` |
| gate drives outside their window, pulse errors | | | | 3, 3 | 0, 0 | schematic, `gates`, with the step cap |
| shortest phase gap, shortest early edge (ns) | | | | 16.0, 8.3 | 10, 5 | schematic, `gates`, with the step cap |
| h1/h3 settling error at the phi1e edge (LSB) | | | 0.182 | | 0.2 | schematic, `flip`, with the step cap |
| residual epsilon squared at epsilon 0.0025, 4096 codes (LSB) | 0.023 | | | | | model, `make budget` |

The five-code transient does not finish within its 100-minute limit in the sign-off run, which
simulates with one thread. The same deck at tt (commit 72313ac, without the 2 ns step cap), run
outside sign-off with two threads, took 97 minutes and gave these figures:

| Figure | tt | Limit |
|---|---|---|
| five-code error, end-point line (LSB) | 0.42 (2048) | 1 |
| errors of 1365, 2048, 2047 (LSB) | 0.31, -0.42, -0.36 | |
| offset at code 0 (LSB) | 23.8 | |
| gain error (%) | 0.10 | |
| supply current, vdda + vddd (mA) | 0.379 | 0.45 |
| vref and vcm currents (uA) | 2.0, -0.9 | |
| summing node, lowest and highest (V) | -0.21, 1.49 | |
| capacitor plates, lowest and highest (V) | -0.67, 2.58 | |

The plain switching sequence (every t at +1, same skew, from the model) gives 2.27 LSB at 1365
and 5.11 LSB at 2047. The step cap moved the flip error at ss_cold by 0.14 LSB, so these figures
can be off by a similar amount. At ss_cold and ff_cold the five-code run stopped with a solver
error before the step cap was added. The noise estimate misses its limit by about 4 uV, and the
OTA's gain is below the 85 dB of the error budget. Every open item is listed in
`signoff/pending` with its reason.

## Use

The main job, the five codes 0, 4095, 1365, 2048 and 2047 converted by the whole circuit at the
typical corner, with both capacitor pairs skewed to epsilon 0.0025:

    make fivecode

The tests, which CI runs from `.ci/run`:

    make check

`make check` builds the co-simulated controller, runs the Python tests and then `signoff run
signoff/athel.toml`, and prints `signoff/pending`. The project needs the `signoff` command (the
project's sign-off tool), ngspice with its Icarus co-simulation library, Icarus Verilog and the
IHP SG13G2 PDK under `PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF
PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in
`signoff/pending` with its reason.

Other targets: `make budget` prints the error budget, and `make memory` converts words back to
back without reset and records the result under `runs/`.
