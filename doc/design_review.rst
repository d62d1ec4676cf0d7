Design review
=============

The plan of Alpnull was reviewed before design work by working concrete cases through it by hand.
The table keeps every fault found, its fix and the run that now shows the fix holds. A second
reading of the plan added the last three rows. Where no run covers a row yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Input and feedback chopper switches at an electrode common mode of 0.9 V are almost off at
       ss_1v62_0c, so R_on reaches about 0.5 MOhm, the gain drops by about 1.5 dB and the switches add
       about 120 nV/rtHz.
     - serious
     - Electrodes at 0.45 V, outputs at 0.6 V, NMOS switches only, no switch at mid-supply.
     - The chopper bench prints R_on at 0.3, 0.45 and 0.6 V at every corner; gain and noise rows.
   * - 2
     - No parked state suits the noise bench: cal gives zero gain and a stopped clock leaves one
       filter phase on, whose R_S noise reaches the input.
     - serious
     - Separate run and cal inputs; park mode has the choppers straight, every phase low and the
       clamps open.
     - The noise bench runs in park mode and prints its five largest contributors.
   * - 3
     - The stage-2 gates float while cal is high, so stage 2 latches through Cm and its CMFB rails,
       and it recovers only through R_S times Cm after release.
     - serious
     - Clamp switches tie the stage-2 gates to vrep while cal is high.
     - The startup bench in calibrate mode; the supply row at typical.
   * - 4
     - A non-overlap delay built from kit delay cells needs about 450 transistors and makes one
       amp run take about 37 minutes.
     - serious
     - One RC of res_high_po and MIM into an inverter; the phase generator stays near 60 transistors.
     - The filter bench prints gap_ns at every corner; each bench log ends with its CPU time.
   * - 5
     - A sign-only SAR leaves up to one step of residual, 0.85 mV at ff_1v98_70c with a mid-scale
       DNL of 0.3 LSB.
     - moderate
     - A half-step source, on while cal is high, moves every decision half a step, which centres the
       residual.
     - The cal bench with eight mismatch samples at every corner.
   * - 6
     - A window that opens at done sits on the hand-over transient, which puts about -0.3 dB into
       the 500 Hz bin and 3 to 11 uV into the offset.
     - moderate
     - Every measurement window opens at least 1 ms after done.
     - The amp and step benches in CI; the offset bench and the inject bench, which reads back a
       known 20 uV, through make offset and make inject outside CI.
   * - 7
     - The noise budget left out flicker noise at 40 kHz, which brings the estimate to 55 to
       58 nV/rtHz at ff_1v98_70c.
     - moderate
     - Input devices of about 400 um2, long folding sources, all flicker in the budget.
     - The noise row at every corner.
   * - 8
     - The CI schedule did not add up, and the model bench repeated a full gain transient per corner.
     - moderate
     - The model bench holds calibration off and runs one signal period.
     - CI prints its wall time. The model bench is not built yet.
   * - 9
     - The loop budget ignored stage 2's finite gain; with A2 = 30 the network lowers Q to about
       0.57 at ff_1v98_70c.
     - minor
     - A2 of at least 100, and A2 in the loop budget.
     - The overshoot and gain rows at every corner. The model row is not built yet.
   * - 10
     - The default reltol of 1e-3 allows about 0.9 mV of error per output node against a 2 mV
       output-referred offset budget.
     - minor
     - reltol = 1e-4 in the offset, inject and filter benches. The others run at 1e-3 to fit CI's
       time, after the gain from the source at tt_1v80_27c read 39.715 dB at 1e-4 and 39.749 dB at 1e-3.
     - The inject bench through make inject, which read 19.3 uV back at tt_1v80_27c.
   * - 11
     - The plan called gm1/I proportional to absolute temperature; it is the DAC span I_FS/gm1.
     - minor
     - Wording corrected.
     - None needed.
   * - 12
     - In calibrate mode the stage-2 outputs sit at A2 times the stage-2 offset, which charges Cfb.
       The charge is trapped when cal falls and acts as millivolts of extra OTA offset until the
       pseudo-resistors bleed it away.
     - serious
     - A switch in stage 2 shorts the outputs while cal is high and opens with the clamps and the
       reset switches. Stage 2 is slow against that edge, so the outputs cannot move first.
     - No run puts a stage-2 offset through the hand-over yet. It is listed in signoff/pending.
   * - 13
     - An electrode common-mode step from 0.6 to 0.3 V after calibration moves the OTA inputs by
       about 0.27 V and can starve the input pair.
     - serious
     - NMOS input pair with its inputs at about 1.0 V (vcm 0.91 to 1.08 V over corners), and
       transmission-gate reset switches.
     - No bench steps the common mode yet. It is listed in signoff/pending.
   * - 14
     - No bench checks that the trim DAC spans 16 mV at the OTA input; a halved span passes every row.
     - moderate
     - The dacspan bench forces codes 0 and 63 around the OTA and prints half the offset change.
     - The project's own row dac_span (at least 16 mV) at every corner. Calibration runs with 16 mV
       inserted at the OTA input are not built yet and are listed in signoff/pending.
