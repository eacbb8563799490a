Design notes
============

Each entry is a failure met while the design was made, with its cause and the fix that was taken.

Settling at ss_cold against the supply limit
--------------------------------------------

The error budget (``make budget``) found that the plan's tail current, 0.65 of 150 uA at ss_cold,
leaves about 0.5 LSB of the 1.2 V h1 step unsettled at the phi1e edge when the input pair runs at
gm/Id 20, and several LSB at gm/Id 15. The cause is that slewing takes 129 ns of the 205 ns, so the
linear part has only about six time constants. A tail of 158 uA at typical settles to 0.2 LSB and
keeps the total at 0.43 mA, inside the 0.45 mA limit, so the OTA is sized near that tail with its
input pair in moderate inversion.

Controller cell count
---------------------

The first controller stepped the greedy switching vector with a 13-bit running error sum, three
bits per clock, and came to 1053 kit cells against a limit of 1000. For every member of the
compensated set the running sum is always one of 0, r, r - 2^i, 2r and 2(r - 2^i), where r is the
word below bit i, so a five-state machine replaces the adders. The controller is now 506 kit cells,
and the tests show that the state machine equals the greedy vector on every member for N = 1 to 8.

Missing co-simulation file
--------------------------

When the compiled controller is missing, d_cosim only warns ("Unable to open input file") and the
transient runs on with undriven outputs. The whole-circuit benches now fail on that message.

Folding-node capacitance in the OTA
-----------------------------------

Wide and long nmos cascodes (300/2 um) put about 1.9 pF on each folding node, which left 57.6
degrees of phase margin and 122 uV of output noise. They were cut to 150/1 um and the sink
degeneration raised to 150 mV, for at least 64 degrees and 3 dB less gain.

OTA gain
--------

The folded cascode reaches 64 to 79 dB over 0.6 to 2.4 V against the 85 dB of the error budget.
The folding node sits near 0.3 V, below an nmos threshold, so a plain booster on the nmos cascodes
has no headroom.

A gain-boosted form (branch ota) boosts both output cascodes: the nmos booster is a pmos pair with
its bulk on vdda, which gives it the headroom, and the pmos booster is common-gate, with its
sensing devices' sources on dr and dl. Above about 1.6 V of drain-source voltage the output nmos
cascode's impact-ionization current grows with vout and caps the gain near 83 dB at 2.4 V, so a
second nmos is stacked above it. The loop bench gives 95 to 116 dB at every corner and a phase
margin of 59.6 to 62.4 degrees, for 29 uA more at tt. In the first form the stack's gate sat on an
rc copy of vbp (0.5 us), which every output step kicked. On the whole circuit (scratch runs of
the five-code bench at the four corners) the five codes improved at tt and ff_cold (0.43 and
0.53 LSB) and the h3 flip at ss_cold (0.137 LSB), but the held output after 4095 drifted by 0.68
LSB at tt and 1.0 LSB at ff_cold, and the noise estimate rose to 127 to 129 uV. The second form
(commit 420080c on the branch) takes the stack's gate from a local pmos diode, which recovers in
nanoseconds, and the block decks show no tail above 1.5 uV from 1 us to 10 us after a step. On the
whole circuit (scratch runs of the five-code bench at the four corners) it gives 0.42, 3.35, 0.89
and 0.44 LSB at tt, ss_hot, ss_cold and ff_cold (0.58, 3.47, 0.98 and 0.67 before) with the same
hold moves as the unboosted OTA, for 35 uA more at tt. This form is the OTA now. In the sign-off
run at commit 2093e1f it gives 0.42, 3.35, 0.89 and 0.44 LSB, the flip error at ss_cold fell from
0.182 to 0.023 LSB, and the noise estimate rose to 126.8 to 128.5 uV, mostly through the phase
margin it costs (60.2 to 63.2 degrees).

Output noise
------------

In the hold the noise estimate is led by the input pair (about 33 uV each at vout), the Cf gates
xncfi and xncfo (about 32 uV each, xpcfo 18 uV) and the sink degeneration (26 uV each); the hold
term is 90.9 uV of the 127 uV total at tt. The Cf gates sit in the held output's loop, and their
share fell with their resistance. At four times their width (8, 8 and 16 um) the estimate was
116.8 to 118.4 uV over the four corners and the phase margin rose to 65.4 to 66.2 degrees, but the
five-code run at tt (``make converge``, commit c5f83b7) put 1365 at 1.47 LSB (0.42 before) and the
offset at 8.9 LSB (20.4 before), and the held output moved by up to 0.64 LSB. The sum-side gate
alone, four to eight times wider, left the estimate at 122.5 to 124 uV. The gates are back at their
earlier widths. Why the wider gates bent 1365, whose V1 is 0 like the end points, was not traced.

With the Cf reset mended (see five codes at ss_hot) the wider gates were tried again, in scratch
copies with the Cs sampling gates at 4/12 um and 4 um or 6/18 um and 6 um. The bend was still there,
so it does not come from the reset. Both gates four times wider put 1365 at 1.27 LSB at tt and the
held output moved by 0.14 LSB. The sum-side gate alone at 16 um put 1365 at 1.48 LSB at tt and 2047
at 0.65 LSB at ss_hot, and with it at 2 um the same circuit gave 0.33 LSB at tt. The vout-side gate
alone at 8/24 um kept the five codes within 0.48 LSB at every corner run (tt, ss_hot, ff_cold) but
moved the held output by 0.10 to 0.13 LSB against the 0.1 LSB of the hold row, through the glitch
where the h1 enables reach its driver (see the hold glitch). A likely cause of the sum-side bend,
not shown, is that cfa floats from the phi2e edge while cfb still follows vout until phi2 falls,
so every move of vout in those 9 ns reaches Cf in the ratio of cfa's parasitic to Cf, and the
junction of a wide gate on cfa raises that ratio.

Cs sampling branch against noise
--------------------------------

With Cs preset to vref - vcm, h1 of code 0 takes Cs from 1.2 V to 0, through cs_out and cs_cmr.
At their first widths (2/6 um and 2 um) the flip bench left the Cs sample of h1 0.86 LSB short at
ss_hot, where the error budget gives 1.2 LSB. The five codes do not show it, because codes 0, 4095
and 1365 all have V1 = 0, but 2731 (0 + 2731) against 2730 (1365 + 1365) would. Three times wider
gates left 0.06 LSB, but the OTA noise that the wider branch passes onto Cs raised the noise
estimate from 127.0 to 132.4 uV at tt (``ota_sample_uv`` from 48.6 to 61.4 uV). The gates are now
twice as wide, which leaves 0.11 LSB at ss_hot and ss_cold in the flip bench and raises the estimate
to 130.6 uV at tt. The wider Cf gates that could take that back bend the codes or the hold (see
output noise), so the noise estimate is about 3.6 uV higher than before.

csb under vcm in the h4 transfer
--------------------------------

In h2 and h4 cs_cml takes csa to vcm while cs_sum joins csb to the summing node. Cs holds up to
1.8 V, and while csa falls faster than the OTA can hold the summing node, csb is pulled under vcm
by the share of the step that falls across cs_sum. With both gates at 4 um, csb reached -0.34 V at
ss_hot, past the -0.3 V of the plate row. cs_cml is now half the width of cs_sum (3 and 6 um), and
csb stays above -0.14 V.

Early edge at the crossing corners
----------------------------------

At ff devices, 3.0 V and 85 C the early edge led by 4.96 ns against 5 ns. The early delay's
resistor is now 65 kohm (60 kohm before), which moves every early edge about 10% later: 7.35 ns at
tt and 5.98 ns at ff_cold in the scratch runs. phi1 and phi2 start as much later, so each flip has
about 0.6 ns less to settle before phi1e falls.

Loop and noise decks without a DC path
--------------------------------------

The loop deck's operating point failed because open gates leave capacitor plates floating, and
100 Gohm resistors let the off-switch leakage pull vout to vcm. The decks use rshunt of 1e12 and a
1 GH choke with a 0.9 V source to fix vout at 1.5 V for the operating point.

The loop deck first read the OTA's gain from a dc sweep of its open loop, in steps of 2 uV. Above
100 dB one step moves the output by more than half a volt, so the figure changed by up to 10 dB
with the step, and at ss devices with bcs passives the sweep stopped 25 uV from the trip point.
Each of three OTAs now closes a weak loop (1/100 of its output's distance from 0.6, 1.5 or 2.4 V
back to its inverting input), and the gain is taken from the closed-loop gain at 1 Hz. A choke in
place of the weak loop made the operating point fail.

Noise of OSDI devices
---------------------

In this ngspice the per-device noise totals of OSDI models are not the sum of their sources (35
against 2.4 uV in one case), so the noise bench sums the per-source vectors and checks that they
add up to the integrated total.

Level shifter state without vddd
--------------------------------

A cross-coupled level shifter keeps any state when both of its inputs are at 0. A clamp node, held
up by the leakage of a wide off pmos and its coupling to vdda and pulled down by a long nmos gated
by vddd, pulls the reset side low while vddd is absent, with no static current.

Loss of vddd with vdda up
-------------------------

The ``vddd_loss`` bench converts 2047 (1023 + 1024) and stops the clock high in bit 0, where DAC1
charges C2 to vref and DAC2 charges C1 to vss. vddd then falls to 0 in 2 us while vdda, vref and
vcm stay up. The controller's played outputs keep their levels, and the kit output inverters, which
lose their supply, take every shifter input to 0. Each shifter then holds its state until the
leakage of its off pmos lifts the absent node to about 0.8 V and the clamp pulls q low.

This takes milliseconds to seconds, so the bench runs two decks. The first runs the conversion and
the fall at the usual step cap and writes its last point (``wrnodev``). The second starts from that
point through ``.ic`` without ``uic``, so that the operating point holds each net at its value and
solves only the devices' internal nodes. It holds every source at its last level and runs for 2 s
with a 0.1 ms step cap. In that deck ngspice first stopped with "timestep too small" where the
clamps let go, each time on the output of a kit inverter (xdut.c0), which vddd at 0 leaves to
leakage alone. 1 Tohm from each kit inverter output and each shifter's input inverter output to
vss let it through, until the sign-off run of commit 3eca5af stopped the same way at ss_cold at
1.595 s. 1 Gohm let ss_cold, tt and ff_cold through but stopped at ss_hot at 0.56 ms. Neither value
holds at every corner, so the hold deck runs with 1 Gohm and, where ngspice stops on a step, again
with 1 Tohm, and prints the value that ran (``held_leak_ohm``). The bench fails if both stop or
the deck fails in any other way. These nets sit at 0 V either way, and the release times agree
with those of a lone shifter deck without the resistors (7.84 ms against 7.80 ms at tt, 1.595 s
against 1.58 s at ss_cold).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - release of every gate line and shifter output after vddd reaches 0 (ms)
     - 7.84
     - 0.664
     - 1,595
     - 1.30
   * - vref current while held and after the release (pA)
     - 0.10, 0.01
     - 9.0, 4.8
     - 0.03, 0.02
     - 3.3, 0.3
   * - vref current peak at the release (uA)
     - 6.8
     - 4.2
     - 30.0
     - 10.4
   * - vref and vss gates of one plate on together (V)
     - 0.0025
     - 0.0023
     - 0.0021
     - 0.0026

The figures come from ``signoff sim`` at each corner on commit 0e111f9. The release moves the gates
of the held bit and the phases together, and each vref peak moves at most 6 fC either way. R8 asks
that each shifter output be low whenever vddd is absent. After a loss this holds only once the clamp
acts, so the held bit keeps its gates on for up to 1.6 s at ss_cold. The held state is a legal step
of the frame and draws no current, so the bench binds the vref current and the overlap of a vref and
a vss gate, and requires only that the release comes within the run.

Gate lines during the supply ramps
----------------------------------

The ``powerup`` bench writes every switch gate line from time 0 and reads each window of the run:
the first supply's ramp and settling, the 17 us in which the later supply is still absent, and the
later supply's ramp with the clocks after it. The enable-gated nmos lines (charging, flip, Cf
reset, Cs, S1 and preset) stay at 0 V in the absent window at every corner. The S* and Cf lines
follow their phases while their enables are low, so they are printed only.

While vdda ramps, the phase-clock shifter settles late and the lines behind the e4 enable follow
the unsettled phases (finding V4 of the design review).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - vdda first: highest line in its ramp (V), longest above 0.5 V (ns)
     - 0.91, 203
     - 0.95, 228
     - 1.12, 253
     - 0.85, 173
   * - vddd first: highest line in vdda's ramp (V), longest above 0.5 V (ns)
     - 0.59, 75
     - 0.72, 95
     - 0.39, 0
     - 0.45, 0

The highest lines are d1_flip and cf_rst. The figures come from ``signoff sim`` at each corner on
commit f974f28.

Level shifter core nodes
------------------------

The shifter's cross-coupled nodes had no capacitance of their own and fell in about 10 ps, and
ngspice stopped there with "timestep too small" at clock edges at several corners. The nodes now
carry their estimated wire loads of 2 to 3 fF.

Delay chains in the clock generator
-----------------------------------

The early-edge and gap delays were first chains of four long-channel inverters and two plain ones.
Each clock edge then passed through about 30 staggered transitions, and the clock generator alone
took about 800 simulation steps per cycle. Each delay is now one rppd and cap_cmim ramp read by two
inverters: gap 16 to 24 ns and early edge 8 to 12.5 ns over the four corners.

Reference current without vdda
-------------------------------

With vddd first and vref applied while vdda was still at 0, 5.7 mA flowed from vref into the
unpowered n-wells through the reference gates' pmos junctions. vref and vcm must not be applied
before vdda, and the power-up bench now ramps them with vdda.

Controller outputs driven by sources
------------------------------------

The first flip bench drove the 16 controller outputs from piecewise-linear sources through 50
ohm. ngspice stopped with "timestep too small" at phase edges in every variant tried (solver
options, the clock generator before and after its change, the shifter with and without its core
loads), each time naming a node of the kit output buffers. The runs with the co-simulated
controller did not stop there, so the flip bench now converts 4095 (0 + 4095) with the controller
and stretches the high phase of cycles 18 and 19.

Run time of the whole-circuit transient
---------------------------------------

The whole circuit had about 820 MOSFETs, of which about 750 were in the output cells, level
shifters, clock generator and drivers. Each clock edge passes through tens of logic transitions,
and each costs about 15 to 20 solver steps at a relative tolerance of 1e-4, so one clock cycle
took about 700 steps and 30 to 45 CPU seconds. The five-code run (about 120 cycles) did not
finish within 100 minutes, against the 20 CPU minutes of the plan. A relative tolerance of 1e-3 moved a
flip error by 0.5 LSB and was not taken.

Three causes were looked at, each measured on the same 7 us stretch at tt (reset, then the first
six cycles of the frame of 2047, from scratch decks of the whole circuit):

- The trtol of 20 set in the decks never acted. With an XSPICE device in the circuit (the
  co-simulated controller), ngspice cuts trtol to 1 and says so in its log; only the control
  variable xtrtol sets it. A flip error change of 0.014 LSB was once put down to that trtol; in a
  deck with the co-simulated controller it cannot have come from it, and its cause was not traced.
- The drivers made a complement line for every gate, also for the eleven nmos-only gates that
  have no pmos to drive, and the clock generator and the level shifters made complements that no
  block used. The drivers now make the true line of each gate with one logic gate and a line
  inverter, and the complement only for the ten transmission gates, from the true line through a
  second line inverter. The whole circuit went from about 820 to about 670 MOSFETs.
- The truncation-error control takes each device charge against reltol times the larger of the
  charge and chgtol (1e-14 C by default). The logic nodes hold a few fC, so every logic edge is
  followed at the full relative tolerance meant for the capacitor pairs.

Iterations over the stretch: 63615 as it was, 57540 with the leaner logic, 38710 with xtrtol 7 as
well, 15926 with a chgtol of 1e-12 C as well. Only the leaner logic was kept. With the looser
step control the full runs stopped with "timestep too small": the five-code run at tt at 9.3 us
(xtrtol 7 and chgtol 1e-12), 7.5 us (xtrtol 7, chgtol 1e-13), 12 us (trtol 1, chgtol 1e-12),
11.3 us (trtol 1, chgtol 1e-13) and 16.8 us (xtrtol 7 alone). Scratch decks at ff_cold, cut
down to find the cause, stopped the same way; with ngdebug set, ngspice reported the solution as
not a number at each of their stops. The last accepted points before one such stop (the clock
generator's resistors and capacitors ideal, no analog blocks, no output cells, chgtol 1e-12)
showed what happens: with the charge floor raised, the clock generator's nodes are no longer
followed, one 1.8 ns step took the early delay's output from 0 V to 3.5 V, and a nand stack node
inside the clock generator went from -0.17 V to 2.6 V; the Newton iteration from there did not
converge. Cutting parts of the circuit away moved the stop but did not remove it, as long as the
clock generator's delays and some logic switching on its phases were left in. The step control
therefore stayed at ngspice's own (see the rebuilt logic below for a later look). Without the co-simulated controller ngspice's own trtol is 7,
which may be why the early decks with source-driven controller outputs stopped at the same kind
of edge; that was not checked.

With ngspice's own step control, the stretch took 744 s with the leaner circuit against 1084 s
as it was (both with two OSDI threads, on a loaded machine).

The stops were traced on two of the cut-down ff_cold decks with a diagnostic wrapper around the
PSP library that reports the first output that is not a finite number. No device misbehaves at
a physical operating point. A step of 20 ns (the largest step of the deck, equal to its print
step) taken during the supply ramp makes the Newton iteration diverge. ngspice 45 runs at least
100 iterations per attempt whatever itl4 says, and the PSP library limits no junction or gate
voltage, so node voltages grow to 1e6 to 1e10 V before the model returns NaN (first at a nand
pull-up of the drivers). ngspice then starts every retry from that failed iterate, so the step
shrinks to nothing. Capping the step helped on the cut-down decks (one finished at 2 ns, the other
only at 0.5 ns), but the five-code run at tt with xtrtol 7 and a 2 ns cap still stopped at 5.0 us.
With xtrtol 7 and a 1 ns cap it stopped at 21.3 us. The lasting fixes lie outside the design:
ngspice restoring the last accepted solution before a retry, or a PSP build with voltage limiting.

Solver stops at the slow and fast corners
-----------------------------------------

ngspice's own step control does not stop at tt, but at the slow and fast corners it did. In the
sign-off run at commit 72313ac the five-code run stopped at 3.0 us at ss_cold and at 17.5 us at
ff_cold, and the gate run at 16.0 us at ff_cold, each at the start of a rising clock edge after a
quiet half-cycle. This is the diverging Newton iteration described under the run time above, so
the whole-circuit decks cap the step at 2 ns, the length of a clock edge. With the cap, scratch
copies of those decks ran the five-code run at ss_cold past 25.5 us and the gate run at ff_cold
to its end; the five-code runs of the later sign-off run at 0491d23 reached their time limit at
every corner without a stop.

The cap also moved the flip error at ss_cold. Without it the flip bench gave 0.023 LSB for h1 and
-0.046 LSB for h3; with it, 0.027 LSB and -0.182 LSB. The smaller step should be the more
accurate one, so figures of whole-circuit runs without the cap can be off by about 0.15 LSB. A
run with a 1 ns cap, which would show whether the flip error has settled, was not made. The flip
row still holds, with little margin.

Run time with the rebuilt logic
-------------------------------

The five-code run at commit efac1f3 took 6,255 CPU s at tt, far above the 20 CPU minutes of the
plan. It had 667 MOSFETs, 600 of them digital glue, and every cycle cost about 1,240 timepoints,
including the 40 cycles of the run that switch nothing. The logic was rebuilt in three ways. The
controller merges the enables that are equal in every cycle (samp, pre and cut; cfrst and
d1_flip), so 13 enables remain. Each enable latch sits inside its level shifter, whose write path
is opened by the opposite phase, and each gate line follows its phase line through a pass gate
instead of a nand and a line driver. The controller gates the clock of the clock generator, so the
phases rest in phi2 in cycles 1 to 4 of every frame, in reset and before the first strobe. The
whole circuit now has 423 MOSFETs (28 in the output cells, 182 in the shifters, 52 in the clock
generator, 95 in the drivers and 66 in the analog blocks).

Each lever was measured on the same stretch of the five-code deck at tt: reset, the idle cycles
of the frame of 2047, its clear and its first four bits (14 cycles, scratch decks, one thread,
other runs sharing the machine).

.. list-table::
   :header-rows: 1

   * - Circuit and solver settings
     - CPU s
     - Accepted timepoints
     - Newton iterations
   * - As at efac1f3
     - 619
     -
     -
   * - Merged enables, latch in the shifter, pass-gate drivers, gated phase clock
     - 205
     - 11,240
     - 42,409
   * - The same, clock generator with one stage fewer per transition, kit inverters as output cells
     - 210
     - 10,863
     - 39,737
   * - The same without the analog blocks
     - 168
     - 10,695
     - 38,070
   * - KLU in place of the default solver (second row)
     - 256
     - 11,235
     - 42,321
   * - Charge floor (chgtol) of 1e-12 C, 10 fF on each controller output net
     - 106
     - 5,993
     - 20,087
   * - xtrtol 7, same nets
     - 148
     - 7,766
     - 27,464

A cycle whose phases rest now costs about 300 timepoints, set by the 2 ns step cap, and a cycle
that switches costs about 1,300. The rebuilt logic cut the cost of a Newton iteration by about a
third, to 4.8 ms. Fewer stages per transition changed nothing, and the same stretch without the
analog blocks took the same number of timepoints, so the steps are set by the edges of the logic
alone. At ngspice's own charge floor of 1e-14 C every edge of a phase line takes about 100 steps
of 5 to 20 ps. KLU was slower in the one comparison made, with the machine shared, and was not
taken.

The charge floor and xtrtol roughly halve the run, but they do not hold over full runs. With the
first rebuilt form (10 fF on the output nets) and a floor of 1e-12 C, full five-code runs ended at
ss_hot and ss_cold (1,006 and 1,069 CPU s) but stopped with "timestep too small" at 23.5 us (tt)
and 35.8 us (ff_cold). With the circuit as it is now (30 fF), the five-code runs stopped at
25.0 us (tt), 13.8 us (ss_cold) and 12.0 us (ff_cold) with a floor of 1e-12 C, at 10.5 us and
6.8 us (ss_cold, ff_cold) with 1e-13 C, at 8.5 us and 13.5 us with xtrtol 7 and 1e-13 C, and at
19.5 us and 20.8 us with xtrtol 7 alone. The gate run at ff_cold stopped at 13.0 us with 1e-12 C.
ngspice names the first node of the netlist at such a stop, so the named node says nothing about
the cause. With the kit buffers as output cells, the floor of 1e-12 C stopped the stretch itself
at the buffers' internal node, which has no capacitance in the kit netlist, so the output cells
are kit inverters. The whole-circuit decks keep ngspice's own step control.

With it, full five-code runs of the circuit of commit f7e7c59 (scratch decks, one thread each,
about ten runs sharing the eight cores) ran to their end at tt, ss_cold and ff_cold in 2,755,
2,844 and 2,833 CPU s, against 6,255 s before at tt. In the sign-off run of ``.ci/run`` at commit
8b03b2c the five-code runs took 2,859 to 3,062 CPU s over the four corners (2,968 s at tt) and the
whole sign-off run 14,544 CPU s, so on two cores CI would need about two hours.

Controller played into the transistors
--------------------------------------

The controller takes no input from the transistors: its inputs are the bench's clk, rst_n, strobe
and y. The whole-circuit benches therefore run it first, alone in ngspice through d_cosim with the
same input sources and bridges, write its outputs as a VCD, and play them into the transistor deck
as piecewise-linear sources with the bridge's 0.15 ns edges. The transistor deck has no event
nodes, and ngspice's trtol, which it cuts to 1 where event nodes are present, is set to 1 in the
deck.

Each variant was run on the same stretch of the five-code deck at tt (reset and the whole frame of
code 0, 15 us, scratch decks, one thread each, six to nine runs sharing the eight cores).

.. list-table::
   :header-rows: 1

   * - Controller and step control
     - CPU s
     - Accepted timepoints
     - Newton iterations
     - vout of code 0 (V)
   * - Co-simulated, gear, trtol 1 (as signed off at 8b03b2c)
     - 423
     - 34,432
     - 104,115
     - 0.609970
   * - Co-simulated, xtrtol 7
     - 321
     - 21,695
     - 69,540
     - 0.609942
   * - Played, gear, trtol 1
     - 358
     - 34,346
     - 103,637
     - 0.609970
   * - Played, gear, trtol 2
     - 317
     - 29,159
     - 90,230
     - 0.609963
   * - Played, gear, trtol 3
     - 280
     - 26,405
     - 82,443
     - 0.609959
   * - Played, gear, trtol 7
     - stopped at 12.78 us
     -
     -
     -
   * - Played, gear, trtol 7, 5 ns step cap
     - 276
     - 17,865
     - 62,092
     - 0.609939
   * - Played, gear, trtol 20
     - 256
     - 17,017
     - 55,767
     - 0.609886
   * - Played, trapezoidal, trtol 7
     - 241
     - 17,574
     - 56,972
     - 0.609956
   * - Played, gear, trtol 7, reltol 1e-3
     - stopped at 6.78 us
     -
     -
     -
   * - Played, gear, trtol 7, itl4 40
     - stopped at 12.78 us
     -
     -
     -
   * - Played, gear, trtol 7, reltol 1e-3, itl4 40, 5 ns cap
     - stopped at 9.51 us
     -
     -
     -

Playing the controller takes the same steps and gives the same output as co-simulating it, and
saves the event handling. A larger trtol saves steps but moves the output of code 0 by up to
0.19 LSB, and at trtol 7 runs stop with "timestep too small". Three of the four stops fell 28 to
29 ns after a falling clk edge, where the gap delay's rc ramp trips its inverter and phi2 rises:
the step before it was at the 2 ns cap, and every smaller step after it failed again, with more
Newton iterations allowed (itl4) as well. The fourth fell 9.7 ns after a rising edge. A full run at
ss_cold with trapezoidal steps and trtol 7 stopped 36 ns after a falling edge (6.79 us). trtol 2
and 3 were run on the stretch only, not over full runs at every corner, so trtol stays at 1.
Full five-code runs with the played controller (gear, trtol 1, 2 ns cap) gave the same five-code
errors as the co-simulated ones and took 1,807 to 1,941 CPU s over the four corners in scratch
runs (1,907 s at tt), against 2,859 to 3,062 s co-simulated. In the sign-off run of ``.ci/run`` at
commit 463a3aa they took 1,576 to 1,681 CPU s (1,628 s at tt, against the plan's 1,200 s), and the
whole sign-off run 7,352 CPU s (123 minutes) against 14,544 s at commit 8b03b2c. With the
gain-boosted OTA (commit 2093e1f) they took 1,607 to 1,785 CPU s and the whole run 7,690 CPU s.

trtol 2 and 3 were then run over full five-code runs at the four corners (scratch copies of
commit 44c89a3, one thread each, eight runs sharing the eight cores). trtol 2 stopped with
"timestep too small" at ff_cold (46.27 us), and trtol 3 at ss_cold (13.78 us) and ff_cold
(52.77 us), each 22 to 36 ns after a falling clk edge, where the gap delay trips. Where they ran
to the end the errors moved by less than 0.02 LSB, and the runs took 1,504 CPU s (trtol 2) and
1,400 CPU s (trtol 3) at tt, against 1,564 s in the sign-off run at trtol 1. The saving is small
and neither setting holds at every corner, so trtol stays 1.

In the sign-off run of ``.ci/run`` at commit b3fdaf1 the five-code runs took 1,001 to 1,062 CPU s
(1,027 s at tt) and the whole sign-off run 4,686 CPU s. The reviewer of the slow complements found
the accepted timepoints within 0.15% of those before, so the drop from 1,541 to 1,638 CPU s comes
from a lighter load on the machine, part of it from the loop deck, which no longer sweeps the open
loop at 8,000 points.

The gate windows are now judged on the five-code run itself, which writes the probed nodes to a
table (the separate gates run of codes 2047 and 2048 at ff_cold took 1,203 CPU s). Its figures at
ff_cold are the same as those of the separate run.

A shared vddd-absent detector for the 14 shifters would remove 26 MOSFETs, about 5% of the cost of
a Newton iteration. Its review found that the shared node's wire weakens the R8 clamp (see the
design review), so it was not built.

Held output moved by the next frame's clear
-------------------------------------------

After 4095 (0 + 4095) DAC2's top plates hold 1.82 V. The clear of the next frame grounded them
while S* was open, so the bottom plate fell to -0.67 V, the flip nmos on it conducted, and the held
vout moved by 15.8 LSB. S* now closes at the rising clk edge in every cycle without a flip, and the
phases rest in phi2 between frames, so S* is closed at the clear. A review of that change showed
that this alone was not enough. Both ground gates discharge 1.82 V through the one S*, which had
about half their resistance, and the bottom plate still reached -0.66 V. The ground gates are now
0.5 um wide (about 2.3 kohm), and at the clear the bottom plate stays above -0.18 V in the
reviewers' decks. Over the whole five-code run the lowest plate is at -0.20 V at tt and -0.24 V at
ss_cold and ff_cold.

Hold glitch before h1
---------------------

The five-code run prints the largest move of each held vout from its read value until the next
frame's h1. It was 0.20 LSB at tt, 0.11 LSB at ss_hot and ss_cold and 0.32 LSB at ff_cold, a dip
of about 1 ns where phi2 rises in cycle 17 of the next frame and the latches of samp and d1_flip
open for h1. Their complements (e10b and e4b) fell in 0.6 to 0.8 ns at ff_cold. In cf_out's
driver the pass pmos, gated by e10b, turned on while phi2 was still rising and pulled cf_out,
which its keeper holds at vdda, down by 101 mV for about 0.5 ns. The Cf output gate's channel
charge went onto cfb and vout, and vout dipped by 0.133 mV. The same fast edge coupled into the
off gate lines next to vout (pre_outb, cs_outb, d1_flipb dipped by 34 to 38 mV). In scratch decks
at ff_cold, ideal cf_out and cf_outb lines left 0.14 LSB and ideal lines for every driver of e4
and e10 left 0.02 LSB. The move followed the complement's fall time over the corners.

Driving cf_outb from cf_out through an inverter changed nothing. Capacitors on e4b and e10b
worked but slowed q as well (the shifter delay doubled). The complements now reach the drivers
through 60 kohm (the early delay's resistor), with 19 fF on e4b so that the flip and S* pass
gates cannot pull it far past the rails. They fall in about 4 ns, and the held vout moves by
0.068 LSB at tt and ff_cold and 0.046 LSB at ss_hot and ss_cold (five-code runs of a reviewer and
of the change's author without the 19 fF, which moved the hold by 0.033 to 0.047 LSB in two-frame
decks). The five-code errors moved by less than 0.02 LSB and vout by a common 5 to 16 uV.

Five codes at ss_hot
--------------------

At ss_hot the five codes missed by 3.36 LSB (1365 at +3.36, 2048 at +1.57, 2047 at +1.98) and
2730/2731 stepped by -0.55 LSB, so the DAC was not monotonic there. Reading codes 0, 4095 and 1365
node by node at tt and ss_hot (copies of commit f2a6693) showed three causes in the output cycles.

- Cf was not fully reset in h1. It enters h1 holding the previous output (1.81 V after 4095), and
  the two 1 um reset gates, in series through vcm, have a time constant near 29 ns at ss_hot
  against 20 ns at tt. 1.5 to 1.9 mV was left when cf_rst opened (8 uV at tt, 0.05 mV at
  ss_cold), so 1365, which follows 4095 in the run, came out 1.2 mV high. This is the memory of
  review finding R3 at the slow-hot corner, which ``make memory`` had run at tt only.
- The Cs preset did nothing. cs_cmr follows phi1e alone, so in the preset csb floated and rode up
  with csa, and Cs held about 9 mV. When phi1 rose, cs_cmr pulled csb 1.2 V down to vcm, which
  dragged vout and the summing node and left the OTA to charge Cs through the whole step.
- The h3 flip and the h4 transfer were still moving when they ended. Cs charged through cs_out and
  cs_cmr with a time constant near 27 ns, and the h4 transfer emptied Cs through two 2 um gates.

The output cycles now follow the error budget (``make budget``, which takes the switch resistances
and the OTA's current and transconductance at each corner from the ``switches`` deck):

- The reset gates are 4 um, a 7 ns time constant at ss_hot. ``fivecode`` prints the Cf voltage at
  the falling clk edge of every h1, while the reset is still on (``cf_residue_lsb``).
- A 4 um nmos on its own line (cs_pre, pre and samp) holds csb at vcm while csa is preset, and the
  csa preset gates are as wide as the output preset. Cs holds 1.02 V of the 1.2 V as the preset
  ends at ss_hot (``cs_preset_min_v``).
- The Cs sampling gates are twice as wide (cs_out 4/12 um, cs_cmr 4 um), and the transfer gates
  are 3 um (cs_cml) and 6 um (cs_sum).

Levers were tried on the five-code bench at ss_hot (scratch copies of commit f2a6693 with the
changes, the error of the worst code on the end-point line):

.. list-table::
   :header-rows: 1

   * - Change
     - ss_hot (LSB)
     - Other corners (LSB)
   * - As built before
     - 3.36
     - 0.42 (tt)
   * - 4 um reset, csb preset, csa preset 4/12 um
     - 0.39
     -
   * - The same with Cs sampling gates three times wider (6/18 um, 6 um)
     - 0.16
     - 0.27 (tt), 0.39 (ff_cold)
   * - The same with transfer gates 4 and 4 um
     - 0.07, but csb falls to -0.34 V in h4
     -
   * - The same with transfer gates 2 and 4 um
     - 0.05
     - 0.37 (ff_cold)
   * - The same with transfer gates 3 and 6 um
     - 0.10
     - 0.37 (ff_cold)
   * - Sampling gates as before, transfer gates 3 and 6 um
     - 0.21
     - 0.49 (ff_cold)
   * - As built: sampling gates 4/12 um and 4 um, transfer gates 3 and 6 um (sign-off run of
       commit 3eca5af)
     - 0.12
     - 0.33 (tt), 0.19 (ss_cold), 0.44 (ff_cold)

The wide sampling gates raised the noise estimate by about 5 uV and the narrow ones left the Cs
sample of h1 0.86 LSB short at ss_hot (see the Cs sampling branch below), so the sampling gates sit
between the two. ``make splitjump`` at ss_hot now steps by 0.98 LSB (2730 to 2731) and 1.00 LSB
(2047 to 2048), and ``make memory`` at ss_hot leaves every first frame within 0.034 LSB of its
refresh frame. These figures are of the schematic core. On the drawn core ``make memory`` fails
(see the design review, R3).

Crossing corners
----------------

``make crossings`` runs the loop, start-up, noise, flip, power-up and five-code benches at three
corners outside the sign-off set: ff devices at 3.0 V and 85 C (ff_hot_low), ss devices with bcs
passives at 3.3 V and 27 C (ss_bcs), and ff devices with wcs passives (ff_wcs). With the
gain-boosted OTA (commit 38d1cce, the loop deck at 41224f8) every block works there, and the five
codes, the gate check and the power-up bench pass at all three. Three figures miss rows that the
sign-off corners meet: the noise estimate at ff_hot_low is 130.1 uV against 120 uV, the early
edge at ff_hot_low leads by 4.96 ns against 5 ns, and the h3 flip at ff_wcs leaves 0.273 LSB
against 0.2 LSB (0.114 LSB with the OTA before its boosting). None of them is mended yet.

With the output cycles mended and the longer early delay (``make crossings`` on commit 3eca5af)
the early edge at ff_hot_low leads by 5.54 ns and the flip at ff_wcs leaves 0.105 LSB, both met,
and the five codes stay within 0.07 to 0.38 LSB. The noise estimate is now 134.0 uV at ff_hot_low
and 122.3 uV at ss_bcs, both over 120 uV, and at ff_hot_low the held vout moves by 0.21 LSB, the
hold glitch where the h1 enables reach their drivers (0.27 LSB on commit 38d1cce, before the slow
complements; it was not listed then). These three stay open.

Complement lines ahead of their phases
--------------------------------------

A first form of the rebuilt clock generator drove each complement phase line (phi1b, phi2b)
straight from its nand and the phase from the complement, so a transmission gate's pmos turned off
about 0.3 ns before its nmos. Full runs of that form at tt, with xtrtol 7 or a raised charge floor,
put 1365, 2048 and 2047 1.0 to 1.3 LSB above the end-point line (0.3 to 0.4 LSB in the first
circuit). The complements are now driven from their phases, so the pmos turns off after the nmos
as in the first circuit, and the run at tt with ngspice's own step control gives 0.57, 0.07 and
0.12 LSB. Which share of the difference came from the order of the edges and which from the step
control was not measured.

Flip settling with the rebuilt clock generator
----------------------------------------------

The rebuilt clock generator first ended phi1e on the fast side of the phase-clock shifter's latch
pair, a few ns earlier than before. The h1 and h3 flips settle until phi1e falls, so the flip error
at ss_cold grew from 0.182 to 0.228 LSB against its 0.2 LSB row. phi1e now ends on the slow side,
as in the first circuit, and the flip error is 0.182 LSB again. It comes ahead of phi1 at ff_cold by
5.4 ns against the 5 ns row, so little margin is left there.

Flip error against the solver settings
--------------------------------------

``make converge`` reran the five codes at tt and the flip at ss_cold with half the step cap and a
third of reltol. No five-code error moved by more than 0.017 LSB, but the h3 flip error moved from
-0.182 to -0.205 LSB, past the 0.2 LSB of its row. The row is therefore met only at the signed-off
solver settings, and the h3 flip at ss_cold needs more settling time or a faster OTA.

With the output cycles mended (``make converge`` on commit 3b512db) the five codes at tt move by
at most 0.017 LSB and every flip figure at ss_cold by at most 0.0025 LSB, and the flip at ss_cold
is 0.118 LSB with either setting.

Cs sample after the flips
-------------------------

The output after h4 is built from what Cs holds once both of its plates float in the gap after
phi1, not from vout. The flip bench therefore reads, for h1 and h3 of code 4095 (0 + 4095), both vout
at the phi1e edge and csa - csb in that gap, and compares each with a second run whose h1 and h3
high phases last 1.25 us. The two runs go side by side. The gap read sits midway between phi1
falling and the earlier of phi2 and phi2e rising, found in each run, and the run fails when these
edges are not within 50 ns of the falling clk edge. The earlier flip figures were read from an
echo of six digits (10 uV at 2.4 V, 0.023 LSB), so the 0.2048 LSB at ss_hot and the 0.0228 LSB at
ss_cold were multiples of that step (see measure precision).

On commit 9f4d490 (schematic) every corner misses the 0.2 LSB of the row:

.. list-table::
   :header-rows: 1

   * - Figure (LSB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - vout at the phi1e edge, h1
     - -0.0207
     - 0.0134
     - -0.0234
     - -0.0109
   * - vout at the phi1e edge, h3
     - 0.2276
     - -0.2207
     - -0.0091
     - 0.1889
   * - Cs sample, h1
     - -0.0214
     - 0.0997
     - -0.0127
     - -0.0123
   * - Cs sample, h3
     - 0.2194
     - -1.32
     - -0.6849
     - 0.2098
   * - CPU time of both runs (s)
     - 532
     - 474
     - 562
     - 571

The h3 sample misses by most at the ss corners, and there the right plate is the cause. At ss_hot
csb stands 0.69 mV higher in the gap of the normal run than in the long one while csa differs by
0.11 mV, so csb has not settled on its path to vcm when phi1e releases it (0.45 and 0.15 mV at
ss_cold). Whether cs_cmr or the vcm node itself is the slow part was not measured. At tt and ff_cold
both plates agree within 0.1 mV, and vout at the phi1e edge of h3 still stands 0.08 to 0.1 mV
above its settled value.

With the output cycles mended (the sign-off run of commit 3eca5af) the worst figure is 0.074,
0.105, 0.118 and 0.056 LSB at tt, ss_hot, ss_cold and ff_cold, each on the h3 flip or its sample.

Measure precision
-----------------

ngspice's ``echo`` rounds a vector to 6 significant digits whatever ``numdgt`` says, a 10 uV step
above 1 V. The whole-circuit benches now ``print`` each measure at 15 digits. A ``meas`` result is
itself stored to 7 significant digits (a 1 uV step at 2.4 V, 0.002 LSB), and a ``let`` figure in
full, so the five-code errors and the hold moves carry no print step larger than 0.002 LSB.

Drawn DAC core
--------------

The first drawing of the core, which was not committed, placed the S1 pair beside the plate
switches. The s1 gate stub ran beside top1's stub only and the s1b stub beside top2's, so that in
signoff's extraction s1 coupled 0.45 fF into top1 against 0.03 fF into top2, and s1b the other way
round. Every S1 edge put about 1.3 fC of opposite sign on the two plates, and the five codes missed
at tt (1365 at -1.90 LSB, 2047 at -1.75 LSB, a scratch run). s1b also ran beside the summing
node's track (0.94 fF) and moved the held output by 4.5 LSB. The switch strip was drawn again as
the mirror image of itself about the array's axis, with S1's nmos and pmos lying on the axis and
their gates contacted at both ends, and the summing node leaving at the far end of the strip.

The new drawing met four more failures, each read from the coupling capacitances of
``signoff extract signoff/dac_core.toml dac_core``:

- The pieces of the metal5 shields between the plate taps floated. Each coupled 7.6 fF to one plate
  and 4.0 fF to the other, which gave 2.26 fF from top1 to top2. A metal4 vss line now runs under
  each channel shield with a via to every piece, and a shield stands in every gap of the row.
- The via stacks of S1's two plates faced each other across the gate, 0.38 um apart on every
  metal (0.70 fF from top1 to top2). Each plate now leaves its switch at the far end of its strip,
  which leaves 0.22 fF, mostly the switches' own strips.
- The tracks ended where their last switch was, so the straps of top1 crossed the s1 track where
  those of top2 did not (s1 to top1 0.28 fF, to top2 0.19 fF). Every track now runs past all of the
  S1 plate straps, and no toggling line differs by more than 0.02 fF between the plates.
- vout ran in the track bundle beside the charging gate lines (1.37 fF from c1refb and from c2refb,
  0.70 fF from sstar at the connectors), and the held output moved by 9 to 11 LSB. vout now runs
  outside the bundle behind a vss track, next to the flip switches, and is joined past the end of
  every other track under a dummy unit. No gate line couples more than 0.01 fF into it.

With these the pair bench reads an epsilon of -0.0032 to -0.0039% over the four corners (the row allows 0.1%), but the five
codes on the extracted core (scratch runs of the layout of commit 2dff1b3, with KLU) give 0.86,
0.92, 0.87 and 2.20 LSB at tt, ss_hot, ss_cold and ff_cold, against 0.33 to 0.44 LSB on the
schematic with estimated loads, and the held output moves by 0.47 to 0.60 LSB. The errors of
1365, 2047 and 2048 are all negative. The extraction was edited, one group of couplings taken out
at a time, and the five codes run again at ff_cold (scratch copies of commit 2dff1b3, eight runs
sharing the machine):

.. list-table::
   :header-rows: 1

   * - Extraction at ff_cold
     - 1365, 2048, 2047 (LSB)
     - Held output move (LSB)
   * - As extracted
     - -2.20, -1.15, -1.44
     - 0.60
   * - Without bot's couplings to gate lines
     - -2.28, -1.22, -1.51
     - 0.60
   * - Without top1 to top2
     - -2.13, -1.15, -1.28
     - 0.60
   * - Without the plates' couplings to gate lines
     - -2.27, -1.21, -1.50
     - 0.60
   * - Without the plates' couplings to vout, vdda and vref
     - -1.14, -1.06, -1.17
     - 0.33
   * - With bot to vss cut from 40 fF to 25 fF
     - -2.18, -1.12, -1.40
     - 0.60
   * - Without the summing node's couplings
     - -2.26, -1.19, -1.47
     - 0.62
   * - Only the capacitances to vss kept
     - +0.23, -0.02, +0.02
     - 0.05
   * - Schematic with no wire loads
     - +0.84, +1.04, +1.10
     - 0.06

The capacitances to vss help, and the couplings between signal nets do the harm, the largest
share through the 0.73 fF from each plate to vout. Of that, 0.52 fF lies across the flip switches'
own strips (an extraction with nf1 and pf1 left out keeps 0.21 fF). The likely path, not yet read node by
node, is that vout moves in the preset and flip of h1 while DAC2 holds its result on its plates,
and that every edge of the plates of the next conversion kicks the held output. Plate capacitance against plate voltage, with every
switch off, varies by 0.17 fF over 0 to 1.8 V with or without the junction areas of the
extraction, so junctions are not the cause. The remaining couplings are not yet split further,
and no mend has been drawn, so five_code_error at ff_cold and hold_move stand in the pending list.
