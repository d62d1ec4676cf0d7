Design notes
============

Each entry is a failure met while the circuits and benches were designed, with its cause and fix.

Whole amplifier
---------------

Park mode rails the outputs in the operating point
   The amplifier has no DC feedback when the choppers are parked, because Cin and Cfb block DC, so
   the OTA offset times the gain of both stages rails the outputs. In run mode the chopped loop
   closes the DC path through Cfb at 40 kHz. The noise bench holds its operating point with a servo
   into the OTA folding nodes, low-passed at 1e-9 Hz, so it is open at 40 kHz.

Comparator kickback on node a
   In calibrate mode node a is a high-impedance node, and each comparator decision kicked its common
   mode between 0.39 and 0.73 V. The comparator is now clocked once for each trim decision by a
   strobe from cal_ctrl (six events in a calibration instead of 128), and the startup bench judges
   the common-mode nodes on clock-period averages.

Simulation time of the whole-circuit benches
   A whole-circuit transient took about 40 time points per microsecond in run mode and about 75 in
   calibrate mode, at about 5 ms each, so the 5.85 ms amp bench did not finish in 20 minutes. Most
   points follow the clock edges through the phase generator and the comparator. The comparator
   strobe, a divider clock gated by run, and ngspice's device bypass brought calibrate mode down to
   about 29 points per microsecond.

Gain read from the source loses 0.28 dB
   The first amp run read 39.715 dB from the source EMF (tt_1v80_27c, reltol 1e-4). The chopped
   input capacitors are a switched-capacitor load of about 1/(4 f_chop Cin) = 300 kOhm per side,
   which divides the 10 kOhm source by 3 %. The amp bench prints gain_db at the pins and
   gain_source_db from the source. Cin is now 101 units against one unit of Cfb, which centres
   both figures in the 0.3 dB window at tt_1v80_27c (40.09 and 39.81 dB in a single amp run).
   102 units read 40.22 and 39.94 dB, too close to the upper bound at the pins.

Output spikes at the chopper edges
   With the 1 mV input applied, the amp bench showed spikes of up to 9.5 mV at the outputs, about
   150 ns long, at every chopper edge. Node a swings by up to 40 mV while every phase is off, but
   R_S keeps that from the stage-2 gates. The spikes come from the feedback chopper, which moves the
   bottom plate of each Cfb from one output to the other. Its charge, Cfb times the differential
   output, is drawn from the output nodes faster than stage 2 can respond, so each edge moves the
   output by 2 Cfb/C_L of its value (4.2 mV at 50 mV out, 8.2 mV at the 100 mV peak). The chopper
   cannot move to the Cfb side at the OTA gates, because those sit near 1 V, where its NMOS
   switches are off at ss_1v62_0c. A trial run at tt_1v80_27c with 10 pF from each output to ground
   cut the spike to a third (1.2 mV at 48 mV out). Stage 2 now carries a 5 pF MIM across its
   outputs instead, which gives the same differential load at a quarter of the area and leaves the
   common-mode loop alone.

Amplifier offset with the drawn core
   With the standard-cell phase generator of the drawn core (the schematic of commit 00c8b33), eight
   mismatch samples of the offset bench at tt_1v80_27c read -29.6 to 95.4 uV in the first attempt,
   against -0.74 to 1.17 uV with the transistor phase generator on the same circuits. The second
   attempt looked for the cause. A rerun of the eight samples read -51.5 to 18.0 uV and ripple up to
   8.2 mVpp, and sample 7, rerun with the phases saved (in ngspice's default mode, see Reruns
   outside signoff below), showed the counter skipping phi4 in every
   cycle from 6 us after done: 28 ns after a clock edge, while the RC node of the blanking pulse
   crossed its inverter's threshold, the q2 flip-flop flipped its master and slave together within
   one 0.5 to 0.8 ns time step, with its clock steady and no input that could move it. It is the
   flip of the filter bench below, and trtol is not its cure: ngspice already runs every deck that
   holds an XSPICE device at trtol 1 (its log says "Reducing trtol to 1 for xspice 'A' devices"),
   which is why the trtol line of the first attempt changed no digit. The same saved run showed a
   real fault as well: the clock gate of the top (clk and run) gave the flip-flops a clock edge at
   the moment run released their reset, so the counter started in phi3 instead of phi1. The third
   attempt fed the generator the buffered clock without the gate, so that run rises inside the
   blanking pulse and the reset ends with the clock steady, and simulated the extracted core, whose
   standard cells carry diffusion areas and wiring capacitance: eight samples at tt_1v80_27c read
   -62.4 to 27.5 uV (three outside 20 uV) and ripple up to 7.4 mVpp. These runs took 760 to 970 s
   each against 515 to 684 s for the transistor generator at a similar load, so the 24 offset runs
   alone would cost about 130 CPU minutes more in CI. The fix was to draw the transistor phase
   generator of xschem/npath.sch instead (100 transistors in an NMOS row and a PMOS row on either
   side of a track channel), so the drawn core is the amplifier's own npath, and the standard-cell
   schematic is gone. Every whole-circuit bench now simulates the extracted core. Four offset
   samples at tt_1v80_27c with the extracted core, drawn with the earlier gap RC, read -0.53 to
   1.48 uV and ripple up to 0.20 mVpp, against -0.30 to 1.17 uV for the same samples on the
   schematic in run D. With the present generator run E read -2.22 to 1.73 uV over the 24 offset
   runs.

Device bypass broke the operating point
   ngspice's bypass option cut the transient time by about a quarter, but with it the operating
   point of the parked amplifier settled with every kit buffer at mid-supply. It is not used.

Simulation time against the CI budget
   Eight ngspice runs at once run about half as fast each as one alone on this machine, so the 24
   offset runs of 2.1 ms would take CI past its time. The offset bench first ran through make offset
   and make mc instead, with its row in signoff/pending. The benches that only need millivolts
   run at reltol 1e-3, which roughly halves the Newton iterations. At tt_1v80_27c the gain from the
   source read 39.715 dB at reltol 1e-4 and 39.749 dB at 1e-3.

Filter rejection lost at reltol 1e-3
   At reltol 1e-3 the filter bench read 8.8 to 15 dB of rejection, because the DC response it
   measures is about 0.1 mV on a 0.6 V common mode. The filter, offset and inject benches set
   reltol 1e-4 in their own options, and the filter reads 36.3 dB again at tt_1v80_27c.

Common-mode loop gain of 5 dB in the harness
   The cmfb bench read a DC loop gain of 4.7 dB for the OTA loop in run mode at tt_1v80_27c. Its
   harness tied node b to vrep through 1 Ohm, so R_S loaded node a in common mode, while the stage-2
   gates are a virtual ground for the difference only. Node b got 2 Ohm across the pair, the
   Miller capacitance to ground and a 1 GOhm leak to vrep, and the loop read 62 to 66 dB. A loop
   that never crosses 0 dB now reads a margin of 0 degrees, where it used to read none and pass.
   The OTA's harness has since given way to the whole top, and its loop in the hand-over is the one
   exception to the zero (Common-mode loop at 11 degrees in calibration, below).

Noise shares summed as amplitudes
   The noise bench added the devices' contributions as powers, but ngspice gives them in V/rtHz. The
   input pair read 37 % of the output noise power at tt_1v80_27c and is 67 %. The post script squares
   each contribution and checks that the squares add up to onoise_spectrum squared.

Block benches that never ran
   signoff runs only the benches that a row reads, so the chopper, OTA, stage-2, comparator and bias
   benches were skipped in CI. The chopper's on-resistance now has rows of its own (2 kOhm at most),
   and the other block benches run through make blocks.

Oscillating follower in the cal bench
   The first cal bench closed the OTA in unity gain through the bench's own feedback and oscillated
   at about 1 MHz, which cost 1,100 time points per microsecond. Feeding back a twentieth of the
   output keeps the loop far below the OTA's unity gain, and the input then settles at minus the
   offset within 1/(0.05 A) of it.

Residual read with the stage-2 loop open
   After done the first cal bench let cal fall, which closed the output chopper onto an open-loop
   stage 2 whose Miller current pulled node a, and the residual read 0.18 mV away from the same code
   before calibration. The bench now holds the loads in calibrate mode and only removes the half step.

Half step in the wrong direction
   The half-step source first added half a step in the direction of a higher code, which makes a
   SAR that keeps a bit on a high output end up to 1.5 steps away. It now injects into the other
   folding node, so every decision is taken half a step low and the residual is centred.

Offset bench over the CI budget
   The offset bench took 6.5 to 9 CPU minutes a run, so its 24 runs would have added 160 to 220 CPU
   minutes to CI. Run mode costs about 70 time points per microsecond at reltol 1e-4 against 23 in
   calibrate mode, so the time after done dominates. Three changes bring a run to about 3 minutes
   with every sample and corner kept. The window opens 0.5 ms after done instead of 1 ms, because at
   tt_1v80_27c with mismatch the hand-over rings to 150 uV at the input 60 us after done, is back to
   10 uV at 300 us and stays below 0.6 uV from 460 us. The controller spends 8 cycles on each bit
   instead of 16. At ss_1v62_0c node a settles to within 2 % of its decision value at most 41.7 us
   after a trim change, inside the 43.75 us before the comparator fires, and the +16 mV case ends at
   the same code and residual as with 16 cycles. The bench runs at reltol 3e-4, which moved the offset
   of two mismatch samples at tt_1v80_27c by at most 0.03 uV and the ripple by 0.01 mVpp from
   reltol 1e-4.

Co-simulation stopped by a rejected time step
   Whole-circuit runs can stop at done with "time reversal in Icarus Shim VPI". The controller's
   outputs at done start a large transient, ngspice cuts back a time step that Icarus has already
   run, and Icarus cannot step back. It stopped the amp bench at ss_1v62_0c (reltol 1e-3) and one of
   two offset runs at tt_1v80_27c at reltol 1e-3 with a 1 us maximum step, whose other run moved the
   offset by 1.5 uV and tripled the ripple. The controller's outputs now leave 10 ns after an input
   edge instead of 1 ns, which cleared the amp case in a 0.56 ms rerun. At reltol 1e-3 with 1 us
   steps one of two short offset runs still stopped, so the offset bench runs at reltol 3e-4 and
   every whole-circuit bench keeps its 200 ns maximum step. The 24 offset runs at reltol 3e-4
   finished without it, but the amp and step benches at reltol 1e-3 remain exposed.

CI four times slower on the same benches
   The clean-clone CI run of 1130e4b took 4,447 s and 583 CPU minutes on this machine, and the
   landed CI of 1de6246 took 4,506 s on CI's machine, against 1,267 s for ee5e403, whose
   amplifier benches, circuits and limits are the same (the later commits changed only the filter
   bench's trtol and the drawn core's own check). The cal deck of run D at tt_1v80_27c sample 1
   (15,574 time points) took 150 s there, 71 s alone and 100 to 138 s with seven copies beside it,
   and the cal runs of run C, an earlier session on this machine, took 37 to 52 s. A
   whole-circuit point costs about 4 ms alone and 14 ms in CI, so the machine's speed, not the
   circuits, made run D slow. Run E, with the extracted core in every whole-circuit bench, took
   5,709 s and 736 CPU minutes here.

Looser time-step control moved the offset
   ngspice lowers trtol from 7 to 1 in every deck that holds an XSPICE device, and set xtrtol=7
   keeps 7. On offset sample 1 at tt_1v80_27c it cut the time points from 48,776 to 25,998 but
   moved amp_offset from 0.39 to -0.82 uV, and trtol 3 moved it to -4.69 uV with the ripple up from
   0.12 to 0.50 mVpp, more than a tenth of the row's margin, because a marginal trim decision
   lands on another code. ngspice's bypass option moved the same run to 6.01 uV. In the cal bench
   trtol 7 read the same residuals to six digits, but three of four inserted-offset runs at
   ss_1v62_0c then stopped with a time reversal in the Icarus shim (above). The benches kept trtol
   1 and no bypass then; they now run at trtol 7 with the controller at a 100 ns timescale
   (Whole-circuit benches within the CI budget, below). The cal bench now enables the controller at 62.5 us instead of 200 us and stops
   100 us after done, because its harness is static from 5 us on; its figures read the same to
   five digits (eight samples at tt_1v80_27c, four inserts at ss_1v62_0c) with 17 % fewer points.

Pretrim offset read half a step low
   The cal bench read the offset before trim with the half-step source off, at code 100000, which is
   half a step above the DAC's true mid-scale. Every pretrim figure therefore read about 0.3 mV low
   (15.67 instead of 15.96 mV with 16 mV inserted at ss_1v62_0c). The half step is now on from the
   start, as it is in the top while cal is high, so code 100000 reads the offset at the true
   mid-scale.

Residual row blind to a stuck trim
   The offsets before trim of the eight samples lay between -0.75 and -0.05 mV, so the residual row
   would have passed with the trim stuck at its reset code. The cal_insert bench puts +16, -16, +5
   and -12 mV in series with the OTA inputs during calibration at every corner. Its rows hold the
   residual to 0.8 mV and the pretrim reading less the inserted offset to 1 mV, which shows that the
   offset reached the OTA with its sign.

Slow settling after the hand-over
   The offset window, 0.5 ms after done, sat on the tail of the hand-over. Eight mismatch samples at
   ss_1v62_0c (seed 18, run with trtol 7 and the controller at a 100 ns timescale, 2.1 ms past done)
   read chop-period means that swung by 25 to 147 uV at the input 60 to 90 us after done, moved by up
   to 1.2 uV across the last five periods of the window and needed 450 to 700 us after done to stay
   within 0.5 uV of their final values. Fitted from 100 to 900 us after done, every sample is one
   damped sine with an envelope time constant of 110 to 118 us at 1.9 to 2.1 kHz (damping ratio 0.56
   to 0.59, and 92 us at 2.24 kHz at tt_1v80_27c). This is the closed loop's own pole pair, the one
   the step row's overshoot shows, so only the size of the first swing varied. That swing came from
   the states which calibration leaves away from their values in the chopped loop. The network's
   capacitors float while every phase is off, so they start from whatever their plates hold (in the
   simulation about 30 mV of common mode against 0.63 V at node a, and up to 3.5 mV across each),
   and the stage-2 gates sit at vrep while the loop wants them apart by the stage-2 offset. On
   three samples, capacitors set to 0.63 V with nothing across them moved the first swing by -55 to
   -123 uV. Raising run 8 cycles ahead of cal changed nothing, because the capacitors had no path to
   discharge. Running the output chopper into the clamped stage 2 for 32 cycles ahead of cal cut the
   swing to -36, -10 and +41 uV, in proportion to each sample's stage-2 offset, and tying each
   stage-2 gate to its drain during those cycles cut it to -16, +13 and +22 uV.

   The controller now raises run 16 cycles (100 us) before cal falls, and done rises with the fall
   of cal. While run leads cal, the top runs the output chopper and ties each stage-2 gate to its
   drain, so the capacitors and the stage-2 gates reach their chopped-loop values before the loop
   closes. The input reset, the input short and the half step still follow cal. The same eight
   samples now swing by 4 to 28 uV and stay within 0.5 uV of their final values from 250 to 450 us
   after done (325 us at tt_1v80_27c without mismatch, against 450 us before). The window's figure
   lies within 0.17 uV of each final value, against up to 0.96 uV before, and the last five
   chop-period means of the window spread by at most 0.18 uV, against up to 1.17 uV. With the 5 mV
   stage-2 offset of the handover bench, run as committed without mismatch at ss_1v62_0c, the first
   swing falls from 384 to 119 uV and that spread from 2.71 to 0.51 uV, but the window there still
   sits on the ring (8.4 to 6.8 uV across its ten periods). What is left follows the step of the
   stage-2 output common mode when the ties open, through mismatch, because the stage-2
   common-mode loop has only about 40 dB of gain (about 2 uV at the input for each millivolt of
   that step in two samples of the 32-cycle trial). Each factor of e in the first swing costs one
   envelope time constant, about 110 us at ss_1v62_0c.

Mismatch draws moved by an added instance
   A trial copy of the top with two kit gates placed before the network read other final offsets
   and another stage-2 operating point for the same seed (a stage-2 gate difference of 2.53 against
   0.67 mV and an output common mode of 605 against 619 mV). ngspice draws the mismatch of each
   device in netlist order, so every device after an added one gets another draw, and the sample
   becomes another circuit. The hand-over gates stand after the analog blocks of the top, so the
   blocks keep their draws. The two gate-to-drain ties come last in stage 2 and shift the draws of
   the feedback chopper and the comparator only, which moved the final offsets of the eight samples
   at ss_1v62_0c by at most 0.02 uV.

A DC held at the OTA inputs went unseen
   With the stage-2 output short left out, gp - gn held -11.8 mV after done at ff_1v98_70c, while
   the handover row reads the output only, where the choppers turn a DC at the OTA inputs into
   ripple. The handover bench now saves gp and gn and prints their difference over the whole chop
   periods of its window, judged within the residual row's 0.8 mV because such a DC acts as
   residual OTA offset. A copy of the circuit of 319b887 without the short read -11.43 mV there
   (and -21.2 uV on the handover row). With the hand-over lead of Slow settling after the
   hand-over, the same change reads 0.18 mV at ff_1v98_70c, as with the short, because the reset
   switches stay closed while stage 2 sits tied gate to drain.

Whole-circuit benches within the CI budget
   Run E summed about 2.7 million accepted time points, against CI's budget of 1.2 million. The
   cuts, with what each was checked against:

   * Both controller modules run at a 100 ns timescale and every deck with the d_cosim controller
     sets xtrtol to 7 before its analysis. The review's trial read the same gain (40.123 against
     40.124 dB) and offset (0.1105 against 0.1113 uV) at tt_1v80_27c in about half the points. The
     cal bench at tt_1v80_27c read the same residuals and codes to five digits as trtol 1 with a
     1 ps timescale and 100 ns steps (no insert and +16, -16, +5 and -12 mV inserted: -0.3054,
     0.0829, -0.0829, -0.2431 and 0.1050 mV, codes 32, 57, 6, 40 and 12) in 4,750 points a run
     against 12,200.
   * reltol is 1e-3 in every CI bench but the filter (1e-4); the offset and handover benches ran at
     3e-4 only because a time reversal in the Icarus shim stopped runs at 1e-3, and with the 100 ns
     timescale none did in the validation runs or in CI.
   * The maximum step stays 200 ns: a 1 us step put phase faults into the amp and offset benches
     (Counter latches that flipped at the end of blank under trtol 7).
   * The controller waits 16 cycles (100 us) for the bias instead of 32; the startup bench shows it
     settled in 31 to 44 us over the corners. Run leads cal by 16 cycles (Slow settling after the
     hand-over), so done comes 0.50 ms after en.
   * The amp bench reads one 500 Hz period from 0.5 ms after done and stops at 3.05 ms: one period
     read the same gain within 0.0006 dB as two at the three corners. The offset and handover
     benches stop at 1.26 ms, after ten chop periods from 0.5 ms after done. The step comes 0.39 ms
     after done, where the hand-over ring is a few microvolts against a 200 mV output step, and the
     bench stops 40 chop periods later. The cal bench enables the controller at 25 us and stops at
     600 us, and forces 2 ns steps for 24 ns around each comparator decision (Comparator decisions
     in the cal bench at a 1 us step, below).
   * The filter bench runs at trtol 7, which read the same rejection within 0.01 dB and the same
     gaps as trtol 1 at the three corners and the five crossings, in 42 % fewer points.

   On the final circuit (commit efba2a8), each whole-circuit bench was run at tt_1v80_27c with its
   CI deck and with a baseline copy: trtol 1, both controller modules at a 1 ps precision, reltol
   3e-4 in the offset and handover benches, and a 100 ns maximum step in the cal bench. Every
   figure moved by less than a tenth of its margin, and no run had a phase fault. These copies
   and their configuration stayed in build/ and are not committed.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Figure
        - CI settings
        - Baseline
        - Points a run (CI, baseline)
      * - amp
        - gain_db, gain_source_db, supply_ua, cal_time_ms
        - 40.120 dB, 39.848 dB, 22.131 uA, 0.4963 ms
        - 40.126 dB, 39.848 dB, 22.143 uA, 0.4963 ms
        - 63,064, 130,518
      * - offset
        - amp_offset_uv, ripple_mvpp, settle_uv without mismatch
        - -0.075 uV, 0.238 mVpp, 0.016 uV
        - -0.071 uV, 0.238 mVpp, 0.013 uV
        - 23,264, 66,096
      * - offset
        - the same, mismatch samples 1 and 2 of CI
        - 0.928 and 1.081 uV, 0.073 and 0.064 mVpp, 0.069 and 0.026 uV
        - 1.023 and 1.142 uV, 0.075 and 0.060 mVpp, 0.058 and 0.029 uV
        - 23,063 to 23,440, 65,783 to 66,097
      * - handover
        - amp_offset_uv, ota_input_mv
        - -3.720 uV, -0.0438 mV
        - -3.768 uV, -0.0438 mV
        - 23,265, 66,083
      * - step
        - overshoot_pct, step_gain
        - 8.623 %, 97.60
        - 8.613 %, 97.60
        - 37,655, 77,500
      * - cal
        - ota_pretrim_mv, ota_residual_mv, trim_code, eight samples
        - the same to five digits in every sample (residuals -0.232 to 0.321 mV, codes 31 and 32)
        -
        - 4,847 to 5,355, 12,476 to 12,693
      * - cal_insert
        - the same at +16, -16, +5 and -12 mV
        - the same to five digits (residuals 0.083, -0.083, -0.243 and 0.105 mV, codes 57, 6, 40 and 12)
        -
        - as cal
      * - startup
        - settle_us and the four common-mode figures
        - 37.5 us, 1.0055 V, 3.8461 mV, 13.091 mV, -2.0 nV
        - the same to five digits
        - 4,473 (trtol 7), 5,518 (trtol 1)

   The largest moves against a tenth of the margin are the gain (0.006 against 0.018 dB to the
   typical row's 40.3 dB) and the offset of sample 1 (0.095 against 1.9 uV). The startup deck holds
   no XSPICE device, so it has always run at ngspice's default trtol of 7 and no setting of it
   changed. Its baseline copy set trtol 1. With the step at 1.2 ms, 0.69 ms after done, the step
   bench at CI settings read 8.620 % and 97.58, so the hand-over ring under the 0.9 ms step moves
   the settled gain by 0.02 against a tenth of the margin of 0.26.

   The cal baseline found done one clock period later (525.0 against 518.8 us), and its copy had
   to stop at 620 us. In the cal bench en rises 4 ns after a clock edge. At a 100 ns precision
   the two events fall on the same tick, so the controller takes en on that edge, while at 1 ps it
   takes en on the next. The shift moves no figure, because every step of the sequence moves with
   it, but it shows that the 100 ns precision can move the controller by one clock when an input
   changes within 100 ns of the clock.

Comparator decisions in the cal bench at a 1 us step
   Run F, `.ci/run` on a clean clone of a60239d with every cut but this one, read ota_residual -0.75 to 0.74 mV at
   ff_1v98_70c, against -0.26 to 0.38 mV in run E, while tt_1v80_27c and ss_1v62_0c read the same
   as run E. Sample 2 there ended at code 32 with -0.748 mV; its rerun at trtol 1, or at trtol 7 with
   a 100 ns maximum step, ended at code 31 with -0.046 mV. The comparator latch regenerates within
   one long step, as in its block bench (Comparator decisions that depended on the time step). A
   100 ns maximum step doubled the points of a run (9,626 against 4,664), so the bench now forces
   steps of 2 ns for 24 ns from 2 ns before each of the six decision edges, which read code 31 in
   sample 2 and residuals of -0.22 to 0.07 mV in samples 1, 2, 4 and 6 for about 300 more points
   a run, and stops at 600 us instead of 620 us.

OTA and trim DAC
----------------

Long PMOS threshold
   A regular PMOS of W/L 2/16 needs about 1.24 V of Vsg at 0.25 uA, which left no headroom for
   regular cascodes. The cascodes and their bias diode are LVT devices.

Sinks in triode
   The NMOS sinks ran at a Vds of 0.21 V and the gain was 69 dB. Feeding the cascode bias diode
   0.5 uA raised Vds to 0.34 V.

CMFB sense drains in triode
   A high-overdrive NMOS diode put the CMFB control node close to the sense sources and gave 60 mV
   of common-mode error at ff_1v98_70c. An LVT diode and LVT sinks fixed it.

Cascode bias device in a bad model bin
   The NMOS diode of W/L 0.42/20 that biases the OTA's NMOS cascodes falls in a model bin (L 8 to
   20 um, W 0.42 to 0.55 um) whose output-resistance parameter turns negative at ss_1v62_0c, so
   every whole-circuit transient at that corner stopped with a step-size failure. Three devices
   of L 6.67 um in series replace it, and the amp, step and startup benches run at ss again.

Mirrors scaled by fingers drifted with corner
   Mirrors and DAC bits scaled with nf moved the output common mode by 25 to 60 mV and gave a
   mid-scale DNL of 0.2 LSB whose sign flipped between corners. Every ratio now uses identical unit
   devices.

Common-mode loop at 11 degrees in calibration
   In calibration every network phase is off and the output chopper is open, so node a carries
   only the OTA drains, the idle network, the comparator and the wire, and R_S leads to a node b of
   tens of femtofarads. The cmfb bench did not see it, because its calibration harness hung 1 pF on
   each node b, which made R_S a damping load on node a at MHz, and left out the comparator and the
   drawn network. The bench now breaks the loop on two copies of the whole top held in each mode,
   and at commit c6c457d it read 10.4, 11.5 and 11.9 degrees in calibration at tt_1v80_27c,
   ss_1v62_0c and ff_1v98_70c. The loop's gain crossed 0 dB at 2.5 MHz, while the pole of the CMFB
   diode, loaded by eight sink gates of 0.5/16, sat at 0.73 MHz.

   Capacitance on node a cannot make its pole dominant, because a grounded capacitor loads the
   difference as much as the common mode. An estimated 3 pF a side would be needed, which with the
   OTA's 146 MOhm gives node a a time constant of 440 us against trim decisions 50 us apart. Half
   of each sink now comes from a fixed diode (MCF, MSF1 and MSF2, 0.5/16, fed by one more PMOS
   unit), and the half under the CMFB is two units of 0.5/4 on a 0.5/4 diode. The loop's gain halves and the
   diode's pole rises to about 10 MHz. In trials on the bench's calibration case, 0.5/4 sinks
   without the fixed half read 43 to 47 degrees at the three corners, and a 0.5/8 half under the
   CMFB 48 to 51 degrees.

   .. list-table:: OTA common-mode loop at commit c49360a (signoff sim of the cmfb bench)
      :header-rows: 1

      * - Corner
        - Calibration
        - Hand-over
        - Run mode
      * - tt_1v80_27c
        - 70.8 degrees
        - below 0 dB (peak -0.4 dB)
        - 160.2 degrees
      * - ss_1v62_0c
        - 72.2 degrees
        - 151.2 degrees
        - 152.5 degrees
      * - ff_1v98_70c
        - 69.0 degrees
        - below 0 dB (peak -2.0 dB)
        - 141.2 degrees

   In the hand-over R_S into the diode-tied stage-2 gates holds node a, so the loop's gain stays
   near 0 dB. Where it never reaches 0 dB the bench reads 180 degrees, because such a loop cannot
   ring, and the cmfb_dc_gain row leaves the hand-over out. The fix costs common-mode accuracy and noise. In the startup bench node a sits 6.7 to
   8.1 mV from vrep instead of 3.8 to 4.2 mV, and the noise estimate at 40 kHz rose from 43.8,
   40.5 and 49.7 to 45.0, 41.6 and 51.2 nV/rtHz at the three corners. The OTA draws 0.25 uA more.

Four-path network and choppers
------------------------------

Dynamic counter lost its state
   A TSPC divider glitched on the falling clock edge at tt and leaked about 1 V in 1.5 us at
   ff_1v98_70c. The divider uses static flip-flops.

Flip-flop race-through
   A flip-flop on one clock and its complement raced through and the counter skipped states. The
   master now runs while clk is low and the slave only inside the blanking pulse of the RC, so
   their transparent windows never overlap.

Latch flips from the integration method
   With trapezoidal integration and 0.1 us steps a latch sometimes flipped while the slow RC node
   crossed the inverter threshold. Every bench that holds the phase generator uses Gear integration.

Sine alignment in the filter bench
   The response at 40 kHz depends on the phase of a sine against phi1, and a misaligned sine read
   0.64 instead of 0.81. The filter bench starts the counter in a known state and sets the sine phase.

Feedback chopper resistance
   At W 2 um the feedback chopper reached 2.1 kOhm at ss_1v62_0c. The switches are 2.5 um wide.

Chopper resistance at the bias-cell references
   The chopper bench held the feedback and output choppers at a fixed 0.6 V, but vocm and vrep are
   NMOS diodes that sit at 0.628 and 0.624 V at ss_1v62_0c. Taken from the bias cell, the 2.5 um
   switches read 2.02 kOhm at vocm and 1.96 kOhm at vrep. The switches are now 3 um wide and read
   1.64 and 1.59 kOhm, at the cost of 20 % more injected charge.

Crossed chopper switches never measured
   The chopper bench tied both inputs and both outputs together in the straight position, so it read
   the two straight switches in parallel and never the crossed ones. A crossed switch drawn with L 1.5
   instead of 0.15 um passed every row. The bench now drives each switch on its own in both positions
   and prints the worst of the four.

Filter gap at ss with low passives
   make crossings read a phase gap of 17.9 ns at ss_1v62_0c with resistors and capacitors low,
   below the 20 ns of the plan, and 49.3 ns at ff_1v98_70c with them high (runs/crossings.txt).
   The spread of 2.8 to 1 is wider than the 2.5 to 1 of the 20 to 50 ns window, so no RC value
   fits both ends: the inverter after the RC has a long NMOS (L 1 um) and a wide PMOS, and its
   threshold near the supply makes the delay depend on the process, supply and temperature. A
   balanced inverter (1 and 0.65 um, L 0.15 um) with 68 um of resistor and an 18 x 18 um capacitor
   read 22.2 ns at ss_1v62_0c with low passives, 39.8 ns at ff_1v98_70c with high ones and 30.0,
   37.3 and 23.4 ns at the three corners, but at ss_1v62_0c and 70 C a counter latch flipped in
   one time step while the slower inverter output crossed mid-supply, so a phase went missing and
   the rejection read 25.3 dB. That run used the filter bench at the default trtol of 7, before the
   bench moved to trtol 1 for the drawn core; it was not repeated at trtol 1, and the change was
   not kept, because the whole amplifier (at trtol 1) showed the same kind of flip. Rerun at trtol
   1, those sizes kept every phase at ss_1v62_0c and 70 C (40.5 ns, 35.9 dB).

   The third attempt feeds the RC from clkb and follows it with two inverters. The first (PMOS
   1.5 um, NMOS 0.65 um, L 0.15 um) switches near mid-supply, so the gap follows the RC, and a
   minimum-size second inverter squares its output, so ckrb falls in 0.5 to 2.1 ns instead of the
   4 to 15 ns of the single balanced inverter and the latches never see a slow edge. The second
   inversion is why RD hangs on clkb. RD is 64 um long (65 kOhm) and CD is 18 x 18 um (0.66 pF).
   The filter bench at trtol 1 read a gap of 32.2, 41.9 and 24.9 ns at tt_1v80_27c, ss_1v62_0c and
   ff_1v98_70c and 24.1 to 42.0 ns at the five crossings and at ss_1v62_0c with low passives and
   70 C, with rejection of 31.4 to 36.9 dB. Most of the spread of 1.74 to 1 that is left comes from
   the passives: res_high_po moves from 277 to 370 ohm/sq and the MIM capacitance by about 28 %
   between their corners. The offset bench without mismatch read 0.07 uV and 0.27 mVpp at
   ss_1v62_0c and 0.00 uV and 0.40 mVpp at ff_1v98_70c with this generator on the schematic. The
   wiring of the extracted core lengthens the gap to 35.1, 46.7 and 27.3 ns at the three corners
   (run E) and to 26.7 to 45.1 ns at the crossings (make crossings), so ss_1v62_0c keeps 3.3 ns
   to the 50 ns limit.

Counter start without a reset
   The drawn phase generator first used flip-flops without a reset, and the filter bench's initial
   condition on q1 and q2 did not reach their internal nodes, so tt and ff runs began in another
   phase and the rejection was not measured. The flip-flops are now sky130_fd_sc_hd__dfrbp_1 with
   RESET_B on run, so the counter is held at q1 = q2 = 0 while run is low and phi1 is always the
   first phase. The filter bench raises run at 0.5 us.

Layout drawn over its previous build
   The layout script loads npath from the build folder, so a second build drew the new row over the
   old npath.mag. The GDS held both flip-flop types on top of each other, with hundreds of DRC errors
   and every port shorted. The layout target now deletes the old Magic views before Magic starts.

Flip-flop clock pin next to its own metal 1
   The metal 1 of dfrbp_1 runs at y 1.075 to 1.305 um beside the CLK pin, so a via pad on the pin
   breaks the metal 1 spacing. CLK is contacted at y 1.1 um and jogged down on metal 1 to a via at
   y 0.7 um. RESET_B is a metal 1 pin and takes its via directly.

Counter latches that jumped between clock edges
   With the default trtol of 7 the master latch of a dfrbp_1 flipped 10 to 20 ns after a clock edge,
   while ckr crossed the inverter threshold, and the counter skipped phases. It was seen with maximum
   steps of 100, 10 and 5 ns and on the extracted core, and 1 fF on every node (cshunt) made it worse.
   A single flip-flop driven by a source did not show it. With trtol 1 the counter ran 36 clock
   periods in order at ss_1v62_0c with low resistors and capacitors in the filter bench. The whole
   amplifier runs at trtol 1 anyway, because of its XSPICE bridges, and the flip still came there
   (Amplifier offset with the drawn core, above), so trtol 1 is not a cure.

Generator slots offset by integer division
   The first build of the drawn transistor phase generator placed XMN2 (L 1 um) 0.5 um left of its
   slot, with its vss strip over the gate and eight metal 1 spacing errors. Tcl divides the
   integer 1 by 2 to 0 and -1 by 2 to -1. Every slot offset now divides by 2.0.

Tap contacts without local interconnect
   The local interconnect of each supply rail first ran only between the rail and its tap strip,
   so the tap contacts at the rail ends had none over them (li.5). It now covers the rail, the
   strip and the gap between them.

Old GDS kept after a script error
   Magic exits with status 0 when the layout script stops on an error, and the layout target
   deleted only the .mag and .ext files, so it passed on the GDS of the build before. The target
   now deletes the GDS too and prints the end of Magic's log when none is written.

Floating end dummies of R_S
   The two end dummies of R_S had their heads joined and nothing else connected, so the operating
   point of the filter bench was singular on their net. ngspice fell back to a transient operating
   point, where the .ic on q1 and q2 did not set the counter, and one corner started a phase late
   (align_deg near 90). Both dummies are now tied to vss through the channel's vss track.

Reruns outside signoff that did not repeat
   An ngspice rerun of a signoff run folder read 35.1 dB where signoff had read 25.3 dB, because
   signoff starts ngspice with the .spiceinit of its spice folder (ngbehavior hsa, no model checks)
   and the rerun had none. With HOME set to that folder the rerun repeats signoff's figures digit
   for digit. The saved reruns of offset sample 7 (Amplifier offset with the drawn core) ran
   without it, in ngspice's default mode, and read about 105 uV there against -27.0 uV in signoff's
   run of the same sample: both far outside 20 uV. The filter diagnosis at ss_1v62_0c and 70 C ran
   with it.

Metal 1 notches between the chopper's tap rings
   The kit generator's guard ring with a bottom contact carries a metal 1 bar 0.23 um high, and
   the bars of neighbouring switches stop 0.05 um apart. The first chopper build joined them with
   a rail 0.03 um lower than the bars, which left notches between them (three m1.2 errors in the
   KLayout deck, six met1.2 in Magic). The rail now covers the full height of the bars.

Counter latches that flipped at the end of blank under trtol 7
   With trtol 7 (set xtrtol=7) and a 200 ns maximum step, the amp bench at ss_1v62_0c counted
   2 phase faults without mismatch and up to 8 in single mismatch samples, and at ff_1v98_70c 3 and
   up to 6, on the drawn core of ed62e48. Saving the generator's internal nodes showed a master
   latch of the counter (q2 once, q1 once) flip in one step of about 2.4 ns as the blanking pulse
   ended, while ckr left its slow RC ramp. The latch nodes held about a femtofarad, so their charge
   stayed under chgtol and the step control never looked at them. chgtol 1e-16 cured it in about
   2.5 times the points. Ideal capacitors on the eight latch nodes of the extracted netlist, in the
   four worst amp runs, read 0, 0, 1 and 0 faults at 20 fF and none at 50 fF. The generator now has
   a MIM capacitor of 5.5 by 5.5 um (64 fF, 55 fF at the low capacitance corner) on each latch node,
   drawn in a row under the flip-flops, and an inverter pair buffers q1 into the next master so
   that q1 does not carry that master's capacitor. With them, the amp bench read no phase fault at
   the three corners, nor the offset bench in eight mismatch samples at ss_1v62_0c, nor the step
   and handover benches at tt_1v80_27c (validation runs of f3f1409 beside the CI settings). The
   capacitors do not make a 1 us maximum step safe: with them the amp bench counted 18 faults at
   ss_1v62_0c and 21 at ff_1v98_70c, and the offset bench 0 to 13 in eight samples at ss_1v62_0c,
   so every whole-circuit bench keeps 200 ns.

Chopper clocks that raced the phase edges
   cksb and ckob changed 0.5 ns after phi2 and phi4 fell at ff_1v98_70c and at two range crossings,
   a race that gate delays alone decided, worth about 1e-4 of a phase's charge on the wrong
   capacitor by the review's estimate. Since the generator was redrawn for the latch capacitors, the
   chopper clock latches now take their set inputs only while quiet is high, which is blank with
   every phase low, from a NOR whose PMOS chain has L 0.5 um so that quiet rises some nanoseconds
   after the phases fall. The filter bench read chop_margin 5.3 to 13.2 ns over the five range
   crossings (signoff sim of benches/crossings.toml at each crossing, on the tree of f3f1409, not
   recorded in runs/) and 8.0 ns at tt_1v80_27c on the extracted core, against 0.5 to 1.4 ns
   before, with the same gaps (26.9 to 45.3 ns) and a rejection of 31.6 to 37.6 dB.

Stage 2, comparator and bias
----------------------------

Comparator decisions at a high input common mode
   The first comparator block bench fired the comparator on every clock with 1 mV at input common
   modes of 0.45 and 0.7 V, driven through 100 kOhm and 5 pF. It failed at every corner and at four
   of the five range crossings: at 0.7 V the output stayed low for both signs at tt_1v80_27c, and a
   copy at 0.625 V kept the sign of the previous group. The circuit was not the cause. With steps
   forced to 10 ps through each decision, the same bench and its 0.625 V copy passed at the three
   corners and the five crossings, with delays of 8 to 31 ns, and the supply read 0.03 to 0.33 uA
   instead of up to 3.9 uA. Under ngspice's own step control the latch flipped or stalled
   (Comparator decisions that depended on the time step, below).

   The bench now tests what the calibration needs. A decision on an input at node a below v_min can
   be wrong only for an OTA input error below v_min / A, and it then moves the final residual by at
   most that much. With the OTA's lowest calibrate-mode gain (ota_gain_min_db, 67.2 dB or 2290, at
   ss_1v62_0c and 70 C) and a twentieth of the smallest DAC step (0.55 mV), v_min is 63 mV. The
   residual limit is 0.8 mV, and half a step with the DNL takes up to about 0.56 mV of it. The
   comparator's offset from mismatch takes three sigma of v_min (comparator_offset bench, below), so
   the small decisions are made at 30 mV, which is 13 uV at the OTA input.

   The bench takes vrep from the bias cell (0.553 to 0.624 V over the corners and crossings) and
   drives each input through a model of the OTA output in calibrate mode. ota_block reads that
   output at 129 to 165 MOhm and 11.1 to 12.9 fF on each side, and 257 to 301 kOhm on each side for
   the common mode, with the CMFB loop's pole at 7.5 to 8.8 MHz (commit c49360a, the three corners
   and the five crossings). The model takes the tt_1v80_27c figures and adds the wire of node a
   and R_S into the open output chopper. The comparator fires once in eight clocks through the AND
   gate of the top, and each 30 mV decision follows a 400 mV one of the opposite sign. Both
   comparator benches force steps of 50 ps for 100 ns from each decision edge. With the model of
   the OTA before commit c49360a, these read the same decisions as 10 ps steps at 1 and 3 mV at
   every corner and crossing, with delays within 0.07 ns, and every decision there was right down
   to 0.84 mV.

   .. list-table:: Comparator bench at 30 mV (commit c49360a, signoff sim at the corners and make crossings)
      :header-rows: 1

      * - Corner or crossing
        - vrep (V)
        - Delay (ns)
        - Supply (uA)
        - Kick, common mode (mV)
        - cmp_ok
      * - tt_1v80_27c
        - 0.594
        - 11.4
        - 0.006
        - 192
        - 1
      * - ss_1v62_0c
        - 0.624
        - 22.5
        - 0.004
        - 118
        - 1
      * - ff_1v98_70c
        - 0.555
        - 7.7
        - 0.108
        - 301
        - 1
      * - ff_1v98_70c, 1.62 V, 70 C
        - 0.553
        - 10.6
        - 0.060
        - 196
        - 1
      * - ss_1v62_0c, 70 C
        - 0.583
        - 21.2
        - 0.005
        - 129
        - 1
      * - ff_1v98_70c, 0 C
        - 0.596
        - 6.8
        - 0.009
        - 277
        - 1
      * - ss_1v62_0c_rclow
        - 0.624
        - 18.2
        - 0.003
        - 118
        - 1
      * - ff_1v98_70c_rchigh
        - 0.555
        - 9.6
        - 0.110
        - 284
        - 1

   The supply is the average over decisions at one in eight clocks, and the bench fails it above
   1 uA. The kick is the largest excursion of the input common mode from vrep while the clock is
   high. The differential kick is 75 to 84 mV, and it comes after the decision.

Comparator offset from mismatch
   The comparator_offset bench finds the input at node a at which the comparator's decision turns,
   by successive approximation over nine single-decision runs, on the same model of node a.
   Without mismatch it reads 0.125 or -0.125 mV, half its last step, at every corner and crossing.
   make cmpmc runs both comparator benches over 30 mismatch samples at tt_1v80_27c
   (runs/cmpmc_tt_1v80_27c.txt). The offset lies between -19.1 and 24.1 mV with a sigma of 11 mV, and every sample decides right
   at 30 mV, with delays of 11.4 to 14.3 ns.

Regular PMOS cannot sense 0.6 V
   A regular PMOS needs 1.1 to 1.3 V of Vsg at 1 uA with a long channel, so a PMOS pair cannot sense
   0.6 to 0.7 V under a 1.62 V supply. The CMFB pairs, loads, mirrors and comparator inputs are LVT.

Comparator decisions that depended on the time step
   Trapezoidal integration flips the sign of the latch's growing mode when a step is longer than
   about twice the regeneration time. A slower tail and 50 fF on each latch node made this rarer but
   did not stop it. At reltol 1e-3 and trtol 7 the steps still grew to 1.4 to 2.4 ns during
   regeneration, and at ff_1v98_70c a difference of 31 mV that had grown the right way on the latch
   nodes reversed in one 2.4 ns step, so a 10 mV decision came out wrong. trtol 1, reltol 1e-4 or
   gear integration each read that decision right, but only forced steps are certain, so the
   comparator benches force 50 ps for 100 ns from each decision edge. Under the simulator's own
   step control the block bench flipped decisions at 10 mV and below and never at 20 mV, which is
   9 uV at the OTA input. The whole-circuit benches keep that control, at trtol 1 because of their
   XSPICE devices, and were not checked for such flips.

Schematic pin offsets
   The kit's PMOS symbols have their source at the top pin, so labels placed by the NMOS offsets
   swapped drain and source. The labels were placed again from the symbol files.

Model and logic
---------------

Model loop of the wrong sign
   The first model fed the chopped output back inverted, so the loop gave positive feedback and
   the output railed within 0.1 ms. The stage-2 half circuit inverts, so the feedback chopper must
   take the output with the input chopper's sign for the loop to null the gate. With the sign
   mended, the model read 40.11 dB at the pins with parameters estimated by hand, against 40.12 dB
   for the transistors in the amp bench.

Transistor gain run started from the operating point
   The model bench's first transistor run started with cal low and run high at time zero. The
   operating point needed gmin stepping, the outputs started at -1.79 V and took 0.4 ms to leave
   the rail, and the gain window saw an output 93 degrees late. The run now steps through reset
   (20 us) and lead (100 us) as the controller does, with the trim held at mid-scale and no trial,
   and opens its window 0.5 ms after cal falls, like the amp bench and the model run.

White noise in calibration flipped the model's decisions
   The model added the noise density over the bandwidth of its 25 ns step, about 90 uV rms at the
   OTA input, also while calibrating. The comparator then decided at random near a code boundary,
   and a sweep of 21 offsets ended one offset with a residual of 0.52 mV, outside the half step.
   In the circuit the OTA's pole at node a limits that noise to a few microvolts. The model adds no
   noise while cal is high, and the residuals of the sweep lie within -0.24 and 0.31 mV.

Block decks wrote their records in the project's root
   The model bench ran ngspice from the project's root, so the noise deck's list of contributors
   and the transistor run's waveform landed there instead of in the run folder. The bench now runs
   each deck from its run folder.

Gap read outside the transient at ff_1v98_70c
   The network deck read the phi1 to phi2 gap over 9 us, two clock edges. At ff_1v98_70c phi1 did
   not fall within those 9 us, although the operating point before it had phi1 on, and the measure
   failed. The cause was not looked into further. The deck now runs four clock edges, so that phi1
   falls whatever phase the transient starts from, and reads phi2's rise after phi1's first fall.
