Design review
=============

The plan was reviewed before any circuit was designed, by reading and arithmetic only, and a second
round of cases was raised against the plan and the specification later. Each finding below was
checked against the design as built. The last column names the run that covers it today, and a
finding whose run is not built yet says so and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A flip after code 0 drives the summing node to about -1 V, where junctions and off nmos gates
       on the node conduct and lose hundreds of LSB of charge.
     - serious
     - vout and the left plate of Cs are preset to vref in the gap before h1 and h3, x1 is the
       smaller member of the split, and Cs and Cf couple equal and opposite steps in h2.
     - ``fivecode`` reports the lowest and highest voltage of the summing node and of every
       capacitor plate (``sum_min_v``, ``plate_min_v`` and their maxima). ``make excursion``
       converts 0 then 4095, 0 then 2731 and 0 then 3413 frame after frame (commit b5a305f,
       runs/excursion_*.md): every plate stays within -0.16 to 2.53 V at ss_hot and -0.24 to
       2.56 V at ff_cold, and the summing node within -0.13 to 1.48 V and -0.24 to 1.50 V.
       These records are of the schematic core. ``fivecode`` runs on the extracted core, but
       ``make excursion`` has not been run on it (``signoff/pending``).
   * - R2
     - With registers on one clock edge the next step's enable reaches a switch while its own phase
       is still active, so at code 2048 a vref and a vss gate of one DAC overlap.
     - serious
     - Every enable passes a latch in the drivers that is transparent only in the opposite phase.
       The phi1 enables are launched by falling-edge registers (see R9).
     - The gate check of ``fivecode``, the whole circuit through the five codes at every corner
       and judged at ff_cold: gate drives outside their phase window, overlapping charging gates of
       one DAC, and a charging gate that opens before S*. It replaced a separate run of codes 2047
       and 2048 at ff_cold, which gave the same figures.
   * - R3
     - Cf reset onto the live summing node brings the previous output's plate charge into DAC1's
       charge, so every output remembers the one before it.
     - serious
     - Cf has a gate on each plate. It is cut off from the summing node and vout in h1 and h3, reset
       with both plates at vcm in h1, and floats in h3.
     - ``make memory`` (0, 4095, 4095, 0, 0 and 2048, 4095 without reset, each first frame
       against the next refresh frame within 0.1 LSB). Recorded at tt and ss_hot on commit
       3eca5af: up to 0.071 and 0.034 LSB after a full-scale change (0.091 LSB at tt on commit
       461cac0, where ss_hot was not run, see R14). These figures are of the schematic core. On the
       extracted core the record fails: the first frame after a full-scale change misses its
       refresh frame by far more than 0.1 LSB (``signoff/pending``).
   * - R4
     - The tail current that a beta multiplier gives at ss_cold slews too slowly for the 1.74 V h1
       step before the preset, leaving 77 LSB.
     - serious
     - The preset cuts the largest step to 1.2 V, and the OTA is sized for 9.3 V/us into 10.5 pF
       at ss_cold. The error budget sizes the tail for settling from the end of slewing.
     - ``flip`` at every corner: code 4095 (0 + 4095), so h1 flips DAC1 at 0 V (1.2 V down from
       the preset) and h3 flips DAC2 at 1.8 V. vout at the phi1e edge and the charge that Cs holds
       in the gap after phi1 (csa - csb) are each compared with a run whose h1 and h3 phases are
       stretched. ``supply_ma`` from ``fivecode`` at typical.
   * - R5
     - A 75 dB gain floor leaves V1 short by about 1.08/A after h2, and the gain change over the
       output range bows the INL by 0.66 to 0.77 LSB.
     - serious
     - Gain of at least 85 dB from 0.6 to 2.4 V at 3.0 V at every corner, and V1 at most 0.9 V.
     - ``loop`` prints the OTA's open-loop gain at 0.6, 1.5 and 2.4 V, each read at 1 Hz with the
       output held at its level by a weak loop. With both output cascodes gain-boosted the lowest
       is 93.7 to 114.4 dB over the corners, at 0.6 V (scratch runs of commit 41224f8). ``make
       splitjump`` records 2730/2731 and 2047/2048 at tt and ss_hot (see R13). The model with the
       gain curve is not built yet.
   * - R6
     - The noise lines of the plan were mis-stated (OTA noise factor and the DAC term).
     - minor
     - Lines corrected in the error budget (``make budget``).
     - ``noise``, from .noise of each phase configuration at 85 C.
   * - R7
     - Six split steps and two t vectors did not fit in the cycles before bit 0.
     - minor
     - The split and both t vectors are combinational. Bit 0's enables are valid in the rising-edge
       register at the rising edge of cycle 5 and reach the outputs in the middle of cycle 5.
     - ``ctrl``, for all 4096 codes.
   * - R8
     - vdda without vddd leaves the cross-coupled level shifters in arbitrary states, so vref and
       vss gates of one DAC can conduct together.
     - minor
     - Each level shifter's output is low whenever vddd is absent.
     - ``powerup``, the whole circuit in both supply orders with the later supply 20 us after
       the first, at the four corners: the vref and vcm currents and every enable-gated switch
       gate line while one supply is absent, and the start of the beta multiplier after the later
       supply. ``vddd_loss`` covers vddd lost with vdda up (see V2).
   * - R9
     - The phi1 enable latches are still transparent when the controller launches the next cycle's
       enables at the rising edge, so with a fast level shifter bit 1 replaces bit 0.
     - serious
     - The phi1 enables are launched by falling-edge registers in the middle of the previous cycle,
       about half a cycle away from the closing edge of their latch on either side.
     - The gate check of ``fivecode`` (a wrong or missing pulse counts in ``pulse_errors``) and ``ctrl``.
   * - R10
     - If Cf left the summing node only under phi1, the preset would move the floating node by an
       amount set by the previous output, and the five-code run, each code from reset, would not
       show it.
     - serious
     - Cf's input plate and Cs's right plate leave the summing node on phi2e, before the preset
       window opens after phi2 falls.
     - ``make memory``, words converted back to back without reset, as for R3: its figures are of
       the schematic core, and on the extracted core the record fails (``signoff/pending``).
   * - R11
     - Codes 2730 and 2731 split as 1365 + 1365 and 0 + 2731, so the h1 step grows from 0.6 V to
       1.2 V and nearly all of the settling allocation appears as DNL. The model leaves settling
       out.
     - serious
     - The error budget has a DNL line for this step. The model is to take the settling error of
       h1 to h3 against V1 and V2 from block runs at each corner.
     - ``make budget`` prints the DNL of this step at tt and ss_cold. The model is not built yet.
   * - R12
     - After 4095 (0 + 4095) the clear of the next frame grounds DAC2's top plates, which hold
       1.82 V, while S* is open. The bottom plate falls to -0.67 V, its flip nmos conducts, and the
       held vout moves by 15.8 LSB for the rest of its hold (read from the waveforms of the first
       whole circuit at tt, commit efac1f3).
     - serious
     - The phases rest in phi2 between frames, S* is closed from the rising clk edge in every
       cycle without a flip, and the ground gates are 0.5 um wide, so S* holds the bottom plate
       at the clear (finding G1 below).
     - ``plate_min_v`` of ``fivecode`` (-0.20 V at tt, -0.24 V at worst) and ``hold_move``, the
       largest move of each held vout until the next h1. A glitch of up to 0.32 LSB where the h1
       enables reach their drivers is now cut to 0.046 to 0.068 LSB by slow complements (see the
       review of the slow complements below, and the design notes, hold glitch).
   * - R13
     - 2730 (1365 + 1365) and 2731 (0 + 2731), converted by the first whole circuit at tt (commit
       efac1f3), sit at -0.61 and +0.28 LSB on the end-point line, so the step between them is 1.89 LSB (DNL 0.89). The
       error follows V1 at about -1.4 LSB per volt, the finite-gain loss of the h2 transfer that
       falls on V1 alone.
     - serious
     - Both output cascodes of the OTA are gain-boosted, for 93.7 dB or more at every corner (see
       the design notes, OTA gain), and the output cycles settle at ss_hot (R14 to R16).
     - ``make splitjump`` (commit 3eca5af, runs/splitjump_*.md): steps of 0.91 LSB (2730 to 2731)
       and 0.98 LSB (2047 to 2048) at tt, 0.98 and 1.00 LSB at ss_hot, within 0.3 LSB of one LSB.
       With the output cycles before R14 to R16 (commit 461cac0) the ss_hot steps were -0.55 and
       0.52 LSB.

Review of the rebuilt logic and drivers
---------------------------------------

The controller outputs, level shifters, enable latches, drivers and clock generator were rebuilt to
cut the run time of the whole-circuit transient (see the design notes). Two reviewers who had no
part in the change read it before it was built, each against R2, R8, R9 and R10, the clock gating,
the pass-gate drivers and the new S* drive. They worked cases by reading and with small decks of
their own. The first read the first form of the change, the second the clock generator with fewer
stages, the inverting output cells and the narrower ground gates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With S* closed at the clear, both ground gates (2 um) of DAC2 discharge 1.82 V through the
       one S* (4 um), which has about half their resistance. The bottom plate still reaches -0.66 V
       at tt (-0.69 V at ff_cold) and the held vout moves by 14.7 LSB (24.1 LSB at ff_cold).
     - serious
     - Ground gates narrowed to 0.5 um, about 2.3 kohm. The bottom plate then stays above -0.18 V
       at every corner.
     - The plate extremes and ``hold_move`` of ``fivecode``, as for R12.
   * - G2
     - In bit 10 of 2047 (1023 + 1024) DAC1 grounds a capacitor that holds 1.798 V, with S*
       closed. The bottom plate reaches -0.34 V at tt, past the -0.3 V limit of the plates.
     - minor
     - Covered by the fix of G1.
     - ``plate_min_v`` of ``fivecode``.
   * - H1
     - The shifter's latch pair falls fast and rises slowly, and the early edges were taken from
       the slow side. At ff, 85 C and 3.0 V phi2e led phi2 by 4.69 ns against the 5 ns row (5.57 ns
       at ff_cold).
     - minor
     - phi2e is gated by the side of the pair that falls at the rising clk edge, and both rc
       delays start from a falling side. phi1e keeps the slow side (5.4 ns ahead of phi1 at ff_cold
       in the gates run), because the h1 and h3 flips settle until it falls: with phi1e on the fast side
       the flip error at ss_cold grew from 0.18 to 0.23 LSB.
     - The gate check of ``fivecode`` at ff_cold (``early_min_ns``). At the ff, 85 C, 3.0 V crossing
       (``make crossings``, commit 38d1cce) the early edge is 4.96 ns ahead, 0.04 ns short of the 5 ns row,
       which is listed under ``crossings`` in ``signoff/pending``.
   * - H2
     - With the line nand driving phi1b directly, phi1 rose 0.3 to 1.0 ns after ready1, while pre
       fell through a 0.6 um nmos, so the preset overlapped phi1 by 0.66 to 0.76 ns and vout was
       still on vref when the flip pmos closed.
     - minor
     - The phase drivers are back to one nand and a driver, the complement is driven from its
       phase, and the nor3's ready1 nmos is 4 um wide.
     - The gate check of ``fivecode`` counts in ``order_violations`` every rising phi1 edge met
       by a preset line still on, and prints the shortest time by which pre_out's fall and
       pre_outb's rise come before phi1 (``preset_lead_min_ns``, 0.50 to 0.68 ns over the corners and crossings).
   * - H3
     - The charge floor of 1e-12 C was argued to leave the capacitors untouched. A 0.75 pF unit
       holds less than 1 pC below 1.33 V, so the floor loosens their tolerance too.
     - minor
     - The raised floor was dropped, because full runs with it stopped with "timestep too small"
       (see the design notes). ``make converge`` reruns the five codes with half the step cap and
       a third of reltol, and requires every error to agree within 0.05 LSB.
     - ``make converge``: with the gain-boosted OTA no five-code error at tt moves by more than
       0.0061 LSB (commit 38d1cce) and the flip error at ss_cold not at all (0.0228 LSB, commit
       461cac0). Before the boosting (commit 5c15e1d) the flip error moved from 0.182 to 0.205
       LSB.

Checked and found sound by the two reviews: the merged enables (samp, pre and cut, and cfrst with
d1_flip, are equal in every cycle of the frame); the phase clock's cycles, its glitch-free gating
and the end of h4 at cycle 0; a reset in the high or low half of cycles 4, 10, 18 and 19; R9, with
the phi1-class latches shut until phi2 rises 17 to 26 ns after the launch; R2 for the latches and
the charging, flip and Cs gates; R8 with vddd absent and with vdda absent; R10, with cf_in falling
5.0 to 8.6 ns before pre rises; the S* order in bit and flip cycles; the phase gaps (17 to 26 ns);
a stopped and restarted phase clock; the ground gates' settling at ss_cold.

Review of a shared vddd-absent detector
---------------------------------------

To cut the cost of each Newton iteration, one detector (the long nmos and the off pmos, both at
m = 14) was proposed for all 14 shifters in place of one in each, with a 20 fF wire on the shared
node. A reviewer who had no part in it read it before it was built, against R2, R8, R9 and R10, and
ran decks of 14 shifters with kit output cells at the four corners (72 transients, vdda first and
vddd first, a running case with 12 shifters switching together, and vddd lost with vdda up).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The shared node's wire adds about a third to its capacitance, so the lift from vdda with
       vddd absent falls from 1.45 to 1.55 V to 1.09 to 1.17 V (20 fF), against a clamp threshold of
       0.89 to 0.96 V. At 40 fF the clamp fails at ss_cold: twelve shifters hold q at 2.38 V for
       the whole 20 us. During the ramp q of the phi1-class shifters peaks at 1.4 to 1.7 V (0.16 to
       0.33 V with a detector in each shifter).
     - serious
     - Size the off pmos against the wire (m = 31 with 40 fF restored 1.39 to 1.53 V), or couple
       the node to vdda. The change saves about 5% of the run time, and even with the larger pmos
       the ramp-time peak at ss_cold stays near 1.2 V, so it was not built.
     - Not built.
   * - V2
     - With vdda up and vddd lost, the absent node stays below 0.13 V for at least 55 us at every
       corner and q holds its last value. The same holds for the detector in each shifter.
     - minor
     - None in the circuit. Each clamp acts once its absent node passes about 0.8 V, 0.66 ms
       (ss_hot) to 1.6 s (ss_cold) after vddd is lost. Until then the shifters hold a state that
       the frame allows, and the vref current stays below 10 pA.
     - ``vddd_loss`` at the four corners (commit 0e111f9): 2047 is converted with the clock
       stopped high in bit 0, vddd falls to 0 in 2 us, and the run follows it for 2 s. Rows
       ``reference_current_vddd_lost`` (1 uA) and ``short_gate_vddd_lost`` (0.5 V). The release
       time is printed (``gate_release_ms``) and binds nothing, because the held state is a legal
       one and draws no current.

The reviewer found the change sound for R2 (absent stays within 16 uV with vddd up, the kick of 12
shifters switching together is smaller on the shared node, and the shifter delays move by less
than 10 ps), R9 and R10 (not touched) and H1 (the phase-clock shifter's edges move by at most 3 ps).

Review of the slow complements
------------------------------

To stop the hold glitch, the complements of samp and d1_flip were proposed to reach their drivers
through 60 kohm. A reviewer who had no part in it read it before it was built, against R2, R8, R9
and R10, with two-frame decks of codes 0 and 4095 and power-up decks at the four corners in both
supply orders, and five-code runs at ss_hot and ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V3
     - Behind 60 kohm nothing clamps e4b, and the d1_flip, cf_rst and d1_sstar pass gates pull it
       to -0.87 and +0.51 V past the rails at ff_cold (-0.47 and +0.33 V before), so a pmos gate
       sees 4.47 V to its well on a 3.6 V supply.
     - minor
     - 19 fF on e4b: -0.51 and +0.28 V, 4.11 V, and held-vout moves of 0.033 to 0.047 LSB in the
       reviewer's decks.
     - No bench prints the complements' extremes. The five-code runs of the sign-off run include
       the 19 fF.
   * - V4
     - With vdda first, while vdda passes 0.86 to 1.13 V, the e4 shifter settles later, and the
       d1_flip and cf_rst lines follow the unsettled phases up to 0.70 to 1.10 V for 88 to 254 ns.
       The vref current peak is unchanged, the vcm peak at ss_cold rises from 9.8 to 20 uA.
     - minor
     - None in the circuit; R8 as defined (charging gates, vref current) is unchanged.
     - ``powerup`` at the four corners (commit f974f28) probes every switch gate line from time
       0. Row ``gate_lines_without_supply`` holds the enable-gated lines below 0.5 V while one
       supply is absent (0 V at every corner). ``gate_ramp_v`` and ``gate_ramp_ns`` print the
       ramp, not bound: with vdda first d1_flip and cf_rst reach 0.85 to 1.12 V and stay above
       0.5 V for 173 to 253 ns.
   * - V5
     - The first comment said the pass gates close before the keepers let go; the resistor works by
       slowing the complement's edge.
     - minor
     - Comment reworded.
     - Review.
   * - V6
     - The benches read each measure from an echo of 6 significant digits, a 10 uV step above 1 V
       (about 0.023 LSB), so 0.068 and 0.046 LSB are three and two steps.
     - minor
     - The benches print each measure with ``print`` at 15 digits. ngspice keeps a measure's
       result to 7 significant digits (a 1 uV step at 2.4 V, 0.002 LSB) and a let figure in full.
     - ``tests/test_athel_bench.py`` reads a measure of a known ramp back from ngspice at 7 digits
       and a let figure at full precision (commit 100910f).

The reviewer found no case where a driver passes a wrong level: while an enable and its complement
disagree every phase that the drivers pass is still, the complement settles 209 to 227 ns before
the next phase edge, cf_in, cf_out and cf_outb stay within 13 mV of their levels through the hold
(cf_out sagged by 112 mV before), cf_in still falls 7.0 to 11.0 ns before pre rises (R10), the
latches are untouched (R9), and with one supply absent every line is the same as before (R8).

Review of the output cycles
---------------------------

Codes 0, 4095 and 1365 were read node by node at tt and ss_hot on the schematic (copies of commit
f2a6693), against the plan's output cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Cf's h1 reset (two 1 um nmos gates against 5.5 pF at wcs) leaves 1.5 to 1.9 mV of a 1.81 V
       previous output at ss_hot (8 uV at tt, 0.05 mV at ss_cold), so 1365 after 4095 comes out
       1.2 mV high: 3.36 LSB on the end-point line, and 2730/2731 not monotonic.
     - serious
     - 4 um reset gates, a 7 ns time constant at ss_hot (``make budget``).
     - ``fivecode`` prints the Cf voltage at the falling clk edge of every h1, with the reset still
       on (``cf_residue_lsb``), and row ``cf_reset_residue`` holds it within 0.05 LSB at every
       corner: 0.0000 LSB at every corner in the sign-off run of commit 3eca5af (1.5 to 1.9 mV, about 4 LSB, at ss_hot before). ``make memory`` at tt and ss_hot (commit 3eca5af): first frames within 0.071 and 0.034 LSB of their refresh frames on the schematic core; on the extracted core the record fails (see R3).
   * - R15
     - csb floats during the preset and rides up with csa, so Cs holds about 9 mV. When phi1
       starts, csb is pulled 1.2 V down to vcm, which drags vout from 1.80 to 1.57 V and the
       summing node to +1.41 V (h1 after code 0) or -0.21 V (h3 of 4095), and leaves the OTA to
       charge Cs through the whole step.
     - serious
     - A 4 um nmos on its own line (cs_pre, pre and samp) holds csb at vcm while csa is preset, and
       the csa preset gates are as wide as the output preset.
     - ``fivecode`` prints the Cs voltage as each preset ends (``cs_preset_min_v``): 1.02 V of the 1.2 V at ss_hot and 1.12 to 1.16 V at the other corners (commit 3eca5af). The
       gate check holds cs_pre to the preset window and counts a missing pulse. ``sum_min_v`` and
       the plate rows.
   * - R16
     - At ss_hot the h3 flip and the h4 transfer of 4095 are still moving when they end. At the Cs
       sampling edge vout still rises by 11 uV/ns and csa trails it by 0.29 mV, and at the end of
       h4 vout still rises by 13 uV/ns.
     - serious
     - The error budget follows h1 to h4 with the Cs branch at each corner. The Cs sampling gates
       are twice as wide (4/12 um, 4 um), and the transfer gates 3 um (cs_cml) and 6 um (cs_sum),
       with cs_cml the narrower so that csb stays above -0.3 V in h4. The wider sampling branch
       raises the noise estimate by about 3.6 uV (see the design notes, Cs sampling branch).
     - ``flip`` at every corner, on vout and on the Cs sample: 0.056 to 0.118 LSB, worst at ss_cold (commit 3eca5af). ``five_code_error`` at every
       corner on the schematic: 0.33, 0.12, 0.19 and 0.44 LSB at tt, ss_hot, ss_cold and ff_cold (3.36 LSB at ss_hot before). ``make splitjump`` at ss_hot: steps of 0.98 and 1.00 LSB.
   * - R17
     - Rows of the project's own judged at one corner hid misses: the flip row was judged at
       ss_cold alone and gave 0.2048 LSB at ss_hot, and the memory run was recorded at tt alone and
       hid R14.
     - minor
     - Every row of the project's own is judged at every corner, the gate rows and the power-up
       rows included.
     - ``signoff/athel.toml``, read for every row: no row of the project's own names a corner.
