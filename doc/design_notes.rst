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
has no headroom, and a folded booster fast enough for the 25 MHz hold loop costs tens of uA. This
stays open.

Loop and noise decks without a DC path
--------------------------------------

The loop deck's operating point failed because open gates leave capacitor plates floating, and
100 Gohm resistors let the off-switch leakage pull vout to vcm. The decks use rshunt of 1e12 and a
1 GH choke with a 0.9 V source to fix vout at 1.5 V for the operating point.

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
therefore stays at ngspice's own. Without the co-simulated controller ngspice's own trtol is 7,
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
