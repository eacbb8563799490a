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
       capacitor plate (``sum_min_v``, ``plate_min_v`` and their maxima). The transient of
       0, 2731 and 3413 at ss_hot and ff_cold is not built yet.
   * - R2
     - With registers on one clock edge the next step's enable reaches a switch while its own phase
       is still active, so at code 2048 a vref and a vss gate of one DAC overlap.
     - serious
     - Every enable passes a latch in the drivers that is transparent only in the opposite phase.
       The phi1 enables are launched by falling-edge registers (see R9).
     - ``gates``, the whole circuit through codes 2047 and 2048 at ff_cold: gate drives outside
       their phase window, overlapping charging gates of one DAC, and a charging gate that opens
       before S*.
   * - R3
     - Cf reset onto the live summing node brings the previous output's plate charge into DAC1's
       charge, so every output remembers the one before it.
     - serious
     - Cf has a gate on each plate. It is cut off from the summing node and vout in h1 and h3, reset
       with both plates at vcm in h1, and floats in h3.
     - ``make memory`` (0, 4095, 4095, 0, 0 and 2048, 4095 without reset, each first frame
       against the next refresh frame within 0.1 LSB). The target is built but no run of it has
       been recorded yet.
   * - R4
     - The tail current that a beta multiplier gives at ss_cold slews too slowly for the 1.74 V h1
       step before the preset, leaving 77 LSB.
     - serious
     - The preset cuts the largest step to 1.2 V, and the OTA is sized for 9.3 V/us into 10.5 pF
       at ss_cold. The error budget sizes the tail for settling from the end of slewing.
     - ``flip`` at ss_cold: code 4095 (0 + 4095), so h1 flips DAC1 at 0 V (1.2 V down from the
       preset) and h3 flips DAC2 at 1.8 V, each in a stretched phase, error at the phi1e edge
       against the settled output. ``supply_ma`` from ``fivecode`` at typical.
   * - R5
     - A 75 dB gain floor leaves V1 short by about 1.08/A after h2, and the gain change over the
       output range bows the INL by 0.66 to 0.77 LSB.
     - serious
     - Gain of at least 85 dB from 0.6 to 2.4 V at 3.0 V at every corner, and V1 at most 0.9 V.
     - ``loop`` prints the OTA's open-loop gain at 0.6, 1.5 and 2.4 V. The model with the gain
       curve and the transistor runs at 2730/2731 and 2047/2048 at ss_hot are not built yet.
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
       the first: the vref and vcm currents while one supply is absent, and the start of the
       beta multiplier after the later supply.
   * - R9
     - The phi1 enable latches are still transparent when the controller launches the next cycle's
       enables at the rising edge, so with a fast level shifter bit 1 replaces bit 0.
     - serious
     - The phi1 enables are launched by falling-edge registers in the middle of the previous cycle,
       about half a cycle away from the closing edge of their latch on either side.
     - ``gates`` (a wrong or missing pulse counts in ``pulse_errors``) and ``ctrl``.
   * - R10
     - If Cf left the summing node only under phi1, the preset would move the floating node by an
       amount set by the previous output, and the five-code run, each code from reset, would not
       show it.
     - serious
     - Cf's input plate and Cs's right plate leave the summing node on phi2e, before the preset
       window opens after phi2 falls.
     - ``make memory``, words converted back to back without reset. Not recorded yet, as for R3.
   * - R11
     - Codes 2730 and 2731 split as 1365 + 1365 and 0 + 2731, so the h1 step grows from 0.6 V to
       1.2 V and nearly all of the settling allocation appears as DNL. The model leaves settling
       out.
     - serious
     - The error budget has a DNL line for this step. The model is to take the settling error of
       h1 to h3 against V1 and V2 from block runs at each corner.
     - ``make budget`` prints the DNL of this step at tt and ss_cold. The model is not built yet.
