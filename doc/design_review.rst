Design review
=============

The plan of Alpnull was reviewed before design work by working concrete cases through it on
paper. The table keeps every fault found, its fix and the run that now shows the fix holds. A
second reading of the plan added rows 12 to 14, a check of the benches and of the range crossings
added rows 15 to 22, and the work on corners, mismatch and the drawn core added rows 23 to 27.
Where no run covers a row yet, the last column says so.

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
     - Every measurement window opens at least 1 ms after done, except the offset window, which
       opens 0.5 ms after done, where the measured ring is below 0.6 uV at the input.
     - The amp, step and offset benches in CI; the inject bench, which reads back a known 20 uV,
       through make inject outside CI.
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
     - reltol = 1e-4 in the inject and filter benches and 3e-4 in the offset bench, where two
       mismatch samples at tt_1v80_27c moved by at most 0.03 uV from 1e-4. The others run at 1e-3 to
       fit CI's time, after the gain from the source at tt_1v80_27c read 39.715 dB at 1e-4 and
       39.749 dB at 1e-3.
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
     - The handover bench and its row handover_offset at every corner (row 25).
   * - 13
     - An electrode common-mode step from 0.6 to 0.3 V after calibration moves the OTA inputs by
       about 0.27 V and can starve the input pair.
     - serious
     - NMOS input pair with its inputs at about 1.0 V (vcm 0.91 to 1.08 V over corners), and
       transmission-gate reset switches.
     - make cmstep at the three corners (row 26).
   * - 14
     - No bench checks that the trim DAC spans 16 mV at the OTA input; a halved span passes every row.
     - moderate
     - The dacspan bench forces codes 0 and 63 around the OTA and prints half the offset change.
     - The project's own row dac_span (at least 16 mV) at every corner, and the calibration runs
       with inserted offsets of row 22.
   * - 15
     - The cmfb bench started its margin at 1000 degrees, so an OTA loop that never crossed 0 dB
       passed the 45 degree row. Its harness also tied node b to vrep, which gave the OTA loop a DC
       gain of only 4.7 dB in run mode at tt_1v80_27c.
     - moderate
     - A loop without a crossing reads a margin of 0 degrees. Node b is a virtual ground for the
       difference only, with the Miller capacitance and a leak to vrep in common mode.
     - The project's row cmfb_dc_gain (at least 20 dB on every loop) and cmfb_margin at every corner;
       a copy of the bench with the loop 100 dB low reads 0 degrees and -38 dB and fails both rows.
   * - 16
     - The step bench judged overshoot alone, so an output that slews to a rail read 0 % and passed.
     - moderate
     - The post script prints the settled gain over the 2 mV step.
     - The project's row step_gain (95 to 105) at every corner; tcltest step-rail reads 445.
   * - 17
     - The startup bench judged settling alone, so a node stuck at a wrong value settled at 0 us.
     - moderate
     - The post script prints final values over the last ten clock periods.
     - The project's rows startup_ota_cm and startup_out_cm (20 mV), startup_vcm (0.85 to 1.15 V)
       and startup_gates (5 mV) at every corner; tcltest startup-stuck.
   * - 18
     - The noise bench added contributions in V/rtHz as if they were powers, so the input pair read
       37 % of the output noise power at tt_1v80_27c instead of 67 %.
     - minor
     - Contributions are squared and must add up to onoise_spectrum squared within 1 %.
     - tcltest noise-squared and noise-sum.
   * - 19
     - The chopper bench held the feedback and output choppers at a fixed 0.6 V, while vocm and vrep
       reach 0.628 and 0.624 V at ss_1v62_0c, where the 2.5 um switches read 2.02 kOhm. It also never
       measured the crossed switches.
     - serious
     - The bench takes vrep and vocm from the bias cell and drives each switch on its own; the switches
       are 3 um wide (1.64 kOhm).
     - The rows chopper_ron_in, chopper_ron_in_low, chopper_ron_in_high, chopper_ron_fb and
       chopper_ron_out at every corner, make crossings, and the planted fault chopper_long_switch.
   * - 20
     - The filter bench centred its sources on a fixed 0.6 V and checked the cks edge alone.
     - moderate
     - The sources follow vrep from the bias cell, and every edge of cks, cksb, cko and ckob must fall
       inside the phi2/phi3 and phi4/phi1 gaps.
     - The rows filter_gap (20 to 50 ns) and chop_margin (at least 0 ns) at every corner and in make
       crossings. With one inverter after the RC the gap read 17.9 to 49.3 ns over the crossings.
       The RC now hangs on clkb and two inverters follow it, and make crossings reads 26.7 to
       45.1 ns on the extracted core (runs/crossings.txt).
   * - 21
     - The comparator block bench fails at every corner: at an input common mode of 0.625 or 0.7 V
       the decisions do not follow the 1 mV input, and node a sits at 0.55 to 0.63 V in calibration.
       With 10 mV at 0.625 V every decision is right, which is a few microvolts at the OTA input.
     - minor
     - Not fixed yet.
     - make blocks and make crossings; listed in signoff/pending.
   * - 22
     - The residual row passes with the trim stuck at its reset code, because the offsets before
       trim of the eight samples lie between -0.75 and -0.05 mV, inside the half step of code 100000.
       A SAR that never moves its code, or moves it the wrong way, goes unseen.
     - serious
     - The cal_insert bench inserts +16, -16, +5 and -12 mV in series with the OTA inputs during
       calibration and prints the final code. The offset before trim is read with the half step on,
       at the DAC's true mid-scale.
     - The project's rows cal_inserted_residual (within 0.8 mV) and cal_inserted_pretrim (offset
       before trim less the insert, within 1 mV) at every corner in CI. Run C (Alpnull, Results) read
       residuals of -0.35 to 0.26 mV with codes 4 to 59.
   * - 23
     - The gain from the 10 kOhm source read 39.715 dB at tt_1v80_27c (reltol 1e-4), 0.015 dB
       inside the specification's bound, because the chopped Cin loads the source with about
       300 kOhm per side.
     - moderate
     - Cin is 101 units against one unit of Cfb, which centres the gain at the pins and from the
       source in the same window. The input impedance is stated in the README.
     - The amp bench prints gain_db (judged) and gain_source_db at every corner.
   * - 24
     - With 1 mV applied, the outputs carried spikes of up to 9.5 mV at every chopper edge. The
       feedback chopper moves each Cfb bottom plate from one output to the other, and the charge,
       Cfb times the differential output, comes from the 5 pF load before stage 2 can answer.
     - minor
     - A 5 pF MIM across the stage-2 outputs, which triples the differential load and leaves the
       common-mode loop alone. The chopper cannot move to the OTA side of Cfb, where its NMOS
       switches would be off near 1 V at ss_1v62_0c.
     - The amp bench prints ripple_signal_mvpp, tone_40k_mv and tone_160k_mv at every corner.
   * - 25
     - No run put a stage-2 offset through the calibration and the hand-over, so the output short of
       row 12 was never shown to keep Cfb empty.
     - moderate
     - The handover bench shifts the threshold of one stage-2 input device by 5 mV and reads the
       amplifier offset after calibration.
     - The project's row handover_offset (within 20 uV) at every corner in CI.
   * - 26
     - No bench stepped the electrode common mode after calibration (row 13).
     - moderate
     - The cmstep bench calibrates at 0.6 V, steps the electrodes to 0.3 V and back, and reads the
       gain at each level and the lowest OTA input common mode.
     - make cmstep at the three corners, recorded in runs/cmstep.txt.
   * - 27
     - The drawn core's standard-cell phase generator, put into the whole amplifier, moved the
       offset of eight samples at tt_1v80_27c to as much as 95 uV. A counter flip-flop flips within
       one time step as the blanking RC crosses its inverter threshold, so the counter skips a
       phase, and the clock gate of the top clocked the flip-flops as run released their reset.
     - serious
     - The layout now draws the transistor phase generator of the schematic, and the standard-cell
       generator with its clock gate is gone. npath has its layout in the amplifier's configuration,
       so every whole-circuit bench simulates the extracted core.
     - Every whole-circuit row in CI, on the extracted core (doc/design_notes.rst, Amplifier offset
       with the drawn core).
