Design review
=============

The plan of Alpnull was reviewed before design work by working concrete cases through it on
paper. The table keeps every fault found, its fix and the run that now shows the fix holds. A
second reading of the plan added rows 12 to 14, a check of the benches and of the range crossings
added rows 15 to 22, the work on corners, mismatch and the drawn core added rows 23 to 27, and
the review of the CI cost, the extracted rejection and the hand-over added rows 28 to 35.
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
     - The amp, offset and handover windows open 0.5 ms after done and the step comes 0.39 ms
       after done (0.35 ms at the latest, or the post script fails). Run now leads cal by 100 us,
       so the ring stays within 0.5 uV at the input from 450 us after done at ss_1v62_0c in eight
       mismatch samples (row 30).
     - The amp, step, offset and handover benches in CI, the project's row offset_settle (row 30);
       the inject bench, which reads back a known 20 uV, through make inject outside CI.
   * - 7
     - The noise budget left out flicker noise at 40 kHz, which brings the estimate to 55 to
       58 nV/rtHz at ff_1v98_70c.
     - moderate
     - Input devices of about 400 um2, long folding sources, all flicker in the budget.
     - The noise row at every corner.
   * - 8
     - The CI schedule did not add up, and the model bench repeated a full gain transient per corner.
     - moderate
     - The model bench holds calibration off and runs one signal period. The CI benches are cut
       to what their figures need (row 28).
     - .ci/run prints its wall time, CPU time and the sum of accepted time points, and fails above
       1.4 million now that the model bench is in. The model bench's transistor run holds the trim
       at mid-scale and measures one 500 Hz period, about 58,000 accepted time points a corner.
   * - 9
     - The loop budget ignored stage 2's finite gain; with A2 = 30 the network lowers Q to about
       0.57 at ff_1v98_70c.
     - minor
     - A2 of at least 100, and A2 in the loop budget.
     - The overshoot and gain rows at every corner, and the model_gain row, whose model takes A2
       from the stage-2 deck at each corner (197 to 202) and reads within 0.021 dB of the
       transistors.
   * - 10
     - The default reltol of 1e-3 allows about 0.9 mV of error per output node against a 2 mV
       output-referred offset budget.
     - minor
     - reltol = 1e-4 in the inject and filter benches. The CI benches run at 1e-3 (row 28), after
       the gain from the source at tt_1v80_27c read 39.715 dB at 1e-4 and 39.749 dB at 1e-3, and
       the offset of two mismatch samples there moved by at most 0.03 uV from 1e-4 to 3e-4.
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
       The RC now hangs on clkb and two inverters follow it, and make crossings read 26.7 to
       45.1 ns (its record, Alpnull README, Results). The chopper clocks now move only while every
       phase is low (row 31).
   * - 21
     - The comparator block bench failed at every corner: at an input common mode of 0.625 or 0.7 V
       the decisions did not follow the 1 mV input, while node a sits at 0.553 to 0.624 V (vrep) in
       calibration. The circuit was not the cause: under ngspice's own step control the latch
       flipped or stalled, and with steps forced to 10 ps every decision was right.
     - minor
     - The bench takes each corner's vrep from the bias cell, drives node a through a model of the
       calibrate-mode OTA output, and decides 30 mV after 400 mV of the opposite sign, the smallest
       input the calibration needs (63 mV over three sigma of the comparator offset, Design notes,
       Comparator decisions at a high input common mode), with 50 ps steps forced for 100 ns from
       each decision edge.
     - The comparator block bench at the three corners and the five crossings, every decision right
       (Design notes, Comparator decisions at a high input common mode; the make crossings record
       of the README predates the new bench), and 30 mismatch samples at tt_1v80_27c through make
       cmpmc.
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
     - Every whole-circuit row in CI, on the extracted core (Design notes, Amplifier offset with
       the drawn core).
   * - 28
     - CI summed about 2.7 million accepted time points and took 5,696 s of its 7,200 s at 319b887;
       on a machine three times slower, or with two cores, it would not finish.
     - serious
     - The controller at a 100 ns timescale and xtrtol 7 in every deck with the d_cosim controller,
       reltol 1e-3 in every CI bench but the filter, waits and windows sized to their figures (a
       100 us bias wait, run leading cal by 100 us, one 500 Hz period in the amp bench, the step
       0.39 ms after done), the filter bench at trtol 7. The maximum step stays 200 ns (row 29).
       On the final circuit every whole-circuit bench at tt_1v80_27c read each figure within a
       tenth of its margin of a trtol 1 baseline with a 1 ps controller precision (Design notes,
       Whole-circuit benches within the CI budget).
     - .ci/run sums the accepted time points of every ngspice run and fails above 1.2 million,
       printing the sum beside its wall and CPU time (Alpnull README, Simulation cost).
   * - 29
     - At trtol 7 a counter latch of the phase generator flipped in one long time step as the blank
       pulse ended, and the counter skipped a phase: 2 and 3 faults in the amp bench at ss_1v62_0c
       and ff_1v98_70c, up to 8 in a mismatch sample. A 1 us maximum step put 11 to 13 faults into
       the offset bench at ss_1v62_0c.
     - serious
     - 64 fF MIM on each of the eight latch nodes, with q1 buffered into the next master, and the
       200 ns maximum step kept (with the capacitors a 1 us step still counted 18 and 21 faults in
       the amp bench at ss_1v62_0c and ff_1v98_70c).
     - The project's rows phase_order_amp, phase_order_offset (eight samples at every corner),
       phase_order_handover and phase_order_step, each a count of phase faults that must be zero,
       in CI at every corner.
   * - 30
     - The offset window sat on the tail of the hand-over: in eleven samples at ss_1v62_0c the
       chop-period means still moved by 0.5 to 2.1 uV across the window. The tail is the closed
       loop's own pole pair (about 110 us, 2 kHz), kicked by the network capacitors, which float
       while every phase is off, and by the stage-2 gates clamped at vrep.
     - moderate
     - Run rises 16 cycles before cal falls; while run leads cal the output chopper runs into
       stage 2 with each stage-2 gate tied to its drain. Eight samples at ss_1v62_0c then stay
       within 0.5 uV of their final values from 250 to 450 us after done, against 450 to 700 us.
       The handover bench at ss_1v62_0c without mismatch still sits on its ring (8.4 to 6.8 uV
       across the window), inside its 20 uV row.
     - The project's row offset_settle (spread of the last five chop-period means of the offset
       window, at most 2 uV, a tenth of amp_offset's margin) on eight samples at every corner in CI.
   * - 31
     - cksb and ckob changed 0.5 ns after phi2 and phi4 fell at ff_1v98_70c and at two crossings,
       a race that gate delays alone decided, worth about 1e-4 of a phase's charge on the wrong
       capacitor.
     - minor
     - Since the generator was redrawn for row 29, the chopper clock latches take their set inputs
       only while blank is high and every phase is low.
     - The row chop_margin at every corner in CI; the filter bench read 5.3 to 13.2 ns over the five
       crossings on the schematic (Design notes, Chopper clocks that raced the phase edges).
   * - 32
     - With the stage-2 output short removed, gp - gn held -11.8 mV after done at ff_1v98_70c, and
       the handover row saw it only through the tail.
     - moderate
     - The handover bench prints gp - gn averaged over the whole chop periods of its window. A copy
       of 319b887 without the short read -11.43 mV; with the lead of row 30 the same change reads
       0.18 mV, because the reset switches stay closed while stage 2 is tied gate to drain.
     - The project's row handover_ota_input (within 0.8 mV, the residual row's bound) at every
       corner in CI.
   * - 33
     - signoff judged the rejection row on the schematic, because npath's filter bench held the
       undrawn chopper and bias cells.
     - moderate
     - The chopper is drawn with its four switches mirrored and has its layout in both
       configurations. npath's filter bench takes its reference from a 0.65 V source through
       56 kOhm, the bias cell's largest output resistance at vrep, with drawn choppers on the clock
       outputs. The chopper has a configuration of its own with its on-resistance at 0.65 V.
     - The rejection row of signoff/npath.toml on the extracted core at every corner, the ron row of
       signoff/chopper.toml, and the planted fault chopper_long_switch, in CI.
   * - 34
     - The records of make cmstep and make inject came from earlier circuits. The reading put the
       OTA tail source near triode at ff_1v98_70c after the common-mode step (gate common mode
       0.619 V against a tail Vds of about 0.13 V and a Vdsat of 0.145 V).
     - moderate
     - Both reran on the present circuit; the cmstep bench also prints the lowest drain voltage of
       the tail source after the step (tail_vds_min_v). At ff_1v98_70c it read 0.190 V with the
       gate common mode at 0.619 V, above the reading's Vdsat of about 0.145 V; no circuit change.
     - make cmstep (gain 40.06 to 40.16 dB at the three corners) and make inject (19.31 uV read
       back), recorded in the README's table of records.
   * - 35
     - Row 6 said that the amp window opens at least 1 ms after done, while the amp post script
       opened it 0.5 ms after done.
     - minor
     - Row 6 gives the windows as the post scripts open them.
     - Row 6.
   * - 36
     - The OTA's common-mode loop had 10 to 12 degrees of margin in calibration.
     - serious
     - Half of each OTA sink is fixed, the other half mirrors a 0.5/4 CMFB diode.
     - Rows cmfb_margin_cal, cmfb_margin_handover and cmfb_margin_run in CI.
