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
   which divides the 10 kOhm source by 3 %. The amp bench now prints gain_db at the pins and
   gain_source_db from the source, so the loading of a given electrode stays visible.

Device bypass broke the operating point
   ngspice's bypass option cut the transient time by about a quarter, but with it the operating
   point of the parked amplifier settled with every kit buffer at mid-supply. It is not used.

Simulation time against the CI budget
   Eight ngspice runs at once run about half as fast each as one alone on this machine, so the 24
   offset runs of 2.1 ms would take CI past its time. The offset bench runs through make offset and
   make mc instead, and its row stands in signoff/pending. The benches that only need millivolts
   run at reltol 1e-3, which roughly halves the Newton iterations. At tt_1v80_27c the gain from the
   source read 39.715 dB at reltol 1e-4 and 39.749 dB at 1e-3.

Filter rejection lost at reltol 1e-3
   At reltol 1e-3 the filter bench read 8.8 to 15 dB of rejection, because the DC response it
   measures is about 0.1 mV on a 0.6 V common mode. The filter, offset and inject benches set
   reltol 1e-4 in their own options, and the filter reads 36.3 dB again at tt_1v80_27c.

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

Stage 2, comparator and bias
----------------------------

Regular PMOS cannot sense 0.6 V
   A regular PMOS needs 1.1 to 1.3 V of Vsg at 1 uA with a long channel, so a PMOS pair cannot sense
   0.6 to 0.7 V under a 1.62 V supply. The CMFB pairs, loads, mirrors and comparator inputs are LVT.

Comparator decisions that depended on the time step
   Trapezoidal integration flipped the sign of the latch's growing mode when a step was longer than
   about twice the regeneration time, and a fast tail left only 1 ns to integrate the input. A slower
   tail and 50 fF on each latch node fixed it.

Schematic pin offsets
   The kit's PMOS symbols have their source at the top pin, so labels placed by the NMOS offsets
   swapped drain and source. The labels were placed again from the symbol files.
