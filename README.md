# Alpnull

Alpnull is a chopper-stabilised, capacitively coupled instrumentation amplifier for a wearable ECG
and EEG patch chip on SKY130. Its closed-loop gain of 40 dB is set by Cin/Cfb = 101. A differential
four-path commutated-capacitor network on the OTA output passes the chopped signal at 40 kHz and
shunts the OTA offset, which sits at DC there, before the output chopper can turn it into ripple.
At power-up a 6-bit SAR loop trims the OTA offset with a current DAC, so the network only has to
reject the residual. Every analog block is a transistor-level xschem leaf cell on the sky130A kit
with 1.8 V devices, and the top level is hand-written SPICE.

```
 inp ─┬─[short, cal]─ CH_in ─ Cin ─┬─ g ─ OTA ─┬─ a ─ R_S ─ b ─ CH_out ─ stage 2 ─┬─ outp
 inn ─┘                     Cin ─┤     (trim)│  4-path               (Miller)  ├─ outn
       pseudo-R, reset to vcm ───┘           │  network                        │
                     g ── Cfb ── CH_fb ──────┼─────────────────────────────────┘
                                 comparator ─┘ reads node a while cal is high
 clk 160 kHz ─ phase generator ─ phi1..phi4 (25 %, non-overlapping), chopper clocks at 40 kHz
 cal_ctrl (SystemVerilog): en, comparator ─ trim[5:0], cal, run, strobe, done
```

## Results

Every figure below is from the schematic (leaf cells as transistors, estimated wire loads on the
top-level nets) and names the run that made it. The limits are the specification's.

Three kinds of run made them. Run A is `.ci/run` on a clean clone of commit 3c2057a, whose
`signoff run` ended SIGNOFF OPEN after 42 minutes on eight cores. Run B is `signoff sim` or a
make target of single benches on the same circuits, at the corners named. Run C is `signoff sim`
of the offset, cal and cal_insert benches at the three corners with eight fixed-seed samples,
after the controller went to 8 cycles a bit, on a working tree that also held the Cin and chopper
changes in progress at the time.

| Figure | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Run |
|---|---|---|---|---|---|
| Gain at 500 Hz, at the pins (dB) | 39.7 to 40.3 at tt, 39.5 to 40.5 | 40.01 | 40.06 | 39.98 | A |
| Gain at 500 Hz from the 10 kOhm source (dB) | none | 39.74 | 39.75 | 39.74 | A |
| Calibration time after enable (ms) | 2 | 0.50 | 0.50 | 0.50 | C (done in every offset run) |
| Supply current (uA) | 80 at tt | 21.9 | 21.1 | 23.1 | A |
| OTA residual after calibration, 8 samples (mV) | -0.8 to 0.8 | -0.23 to 0.32 | -0.21 to 0.28 | -0.26 to 0.38 | C |
| OTA offset before trim at the true mid-scale, 8 samples (mV) | -16 to 16 | -0.40 to 0.24 | -0.39 to 0.24 | -0.42 to 0.25 | C |
| Trim span at the OTA input (mV) | at least 16 | 19.7 | 18.1 | 22.3 | A |
| Input-referred noise at 40 kHz, park mode, .noise estimate (nV/rtHz) | 60 | 43.8 | 40.6 | 49.8 | A |
| Step overshoot on chop-period averages (%) | 15 | 7.1 | 11.4 | 4.4 | A |
| Smallest CMFB phase margin (deg) | at least 45 | 85.3 | 84.8 | 84.3 | A |
| Start-up settling in calibrate mode (us) | 200 | 31.3 | 43.8 | 31.3 | A |
| Four-path rejection of DC against 40 kHz (dB) | at least 25 | 36.3 | 37.8 | 33.2 | A |
| Non-overlap gap between phases (ns) | 20 to 50 in the plan | 28.1 | 29.5 | 28.9 | A |
| Chopper R_on at 0.45 / 0.6 V (ohm) | 2000 | 547 / 721 | 823 / 1632 | 450 / 523 | A |
| Chopper R_on at 0.3 V (ohm) | none | 458 | 585 | 404 | B |
| Amplifier offset after calibration, 8 samples (uV) | -20 to 20 | -0.74 to 1.17 | -3.65 to 1.53 | -0.58 to 1.03 | C |
| Output ripple at 40 kHz, 8 samples (mVpp) | 5 (stretch) | 0.07 to 0.38 | 0.03 to 0.97 | 0.08 to 0.50 | C |
| Read-back of a known 20 uV input (uV) | within 2 uV | 19.3 | not run | not run | `make inject` |

The cal_insert bench puts a known offset in series with the OTA inputs during calibration, so
that the trim must move far from its reset code. Every case ran without mismatch in run C. The
residual must stay within 0.8 mV, and the offset read before trim less the inserted one within
1 mV, which shows that the insert reached the OTA with its sign.

| Inserted offset (mV) | tt_1v80_27c residual (mV), code | ss_1v62_0c residual (mV), code | ff_1v98_70c residual (mV), code |
|---|---|---|---|
| +16 | 0.083, 57 | 0.263, 59 | 0.035, 54 |
| -16 | -0.083, 6 | -0.263, 4 | -0.035, 9 |
| +5 | -0.243, 40 | 0.204, 40 | -0.272, 39 |
| -12 | 0.105, 12 | 0.228, 10 | -0.347, 15 |

The offset before trim read the inserted offset to within 0.10 mV in every case.

The model rows, the logic's flow rows, the drawn core and the planted faults are not built or not
run yet. `signoff/pending` lists each with its reason.

## Simulation cost

Each bench log (`run.log` of each run) ends with ngspice's `rusage all`, which gives the time
points and the CPU time of the analysis, and `.ci/run` prints its wall time and its CPU time (user
plus system of itself and its children). The whole-circuit benches and the cal bench take the
CPU times below, measured with seven to nine ngspice runs on the eight cores.

| Bench | Runs in CI | CPU per run (s) | CPU in CI (min) | Run |
|---|---|---|---|---|
| amp (5.55 ms) | 3 | 660 to 686 | 34 | single amp runs at the three corners |
| step (3.05 ms) | 3 | about 400 | 20 | run A, not measured since |
| offset (1.27 ms, reltol 3e-4) | 24 | 163 to 182 | 69 | C |
| cal (0.8 ms) | 24 | 37 to 52 | 16.5 | C |
| cal_insert (0.8 ms) | 12 | 39 to 45 | 8.3 | C |
| Total | 66 | | about 148 | |

Run mode costs about 70 time points per microsecond at reltol 1e-4 and about 30 at 1e-3, against
about 23 and 13 in calibrate mode, so the time a bench spends after done sets its cost. The offset
window opens 0.5 ms after done and lasts ten chop periods. At tt_1v80_27c with mismatch the
hand-over rings to 150 uV at the input 60 us after done and stays below 0.6 uV from 460 us.

## Drawn core

The four-path core `npath` is drawn in Magic by `layout/npath.tcl` with the kit's device
generators and standard cells, and `make layout` writes `build/layout/npath.gds`. C_A and C_B form
a 10 by 10 array of 25 by 25 um MIM units. The inner 8 by 8 units are assigned by row in the order
A B B A A B B A, so both banks share one centroid, and a ring of 36 dummy units tied to vss gives
every active unit the same neighbours. The eight path switches sit in one row above the array, with
the ap switches mirrored by the an switches and each phase line fed down the axis. Each side of R_S
is ten res_high_po segments of 25 kOhm, and the two sides are interleaved in one row of 22
segments with a dummy at each end. The phase generator is one row of sky130_fd_sc_hd cells wired
through a track channel, with its two RC delays beside it. Its flip-flops are reset while run is
low, so phi1 is always the first phase, and a second RC places the chopper clock edges in the
middle of the non-overlap gaps.

| Item | Value |
|---|---|
| Area | 132,715 um2 (about 300 by 450 um) |
| Transistors | 138 (8 path switches, 130 in 15 standard cells) |
| MIM units | 64 active and 36 dummy, plus 2 delay capacitors |
| R_S segments | 20 active and 2 dummy |
| Extracted wiring capacitance | 5.2 pF |

![Layout of npath](doc/npath_layout.png)

The drawn core is not part of the amplifier yet. With its standard-cell phase generator in the
whole amplifier, a counter flip-flop flips within one time step as the blanking RC crosses its
inverter threshold, the counter skips phases, and eight offset samples at tt_1v80_27c read up to
95 uV (three recorded attempts, schematic and extracted, in doc/design_notes.rst under Amplifier
offset with the drawn core). Those runs also cost 1.4 to 1.5 times the CPU of the transistor
generator. So `xschem/npath.sch`, the cell that the amplifier uses, keeps the transistor phase
generator, and the layout is checked against `xschem/npath_drawn.sch`, the same core with the
standard-cell generator, which `make extract` netlists under the cell name npath.
`signoff/npath.toml` runs in CI beside the amplifier's sign-off. The figures below come from the
core's own run. A drawn copy of the transistor generator is the way left; `signoff/pending` lists
layout_npath, extracted_rejection and fault_layout.

`make extract` runs `signoff run signoff/npath.toml`: DRC (the kit's KLayout deck and Magic's full
rules), netgen LVS, capacitance extraction and the filter bench on the extracted core. The planted
fault `tests/faults/rs_open_via.patch` removes one via of R_S and is caught by LVS. The filter
bench loads the core with the chopper and bias cells, which stay schematic, so signoff counts the
rejection row as judged on the schematic although the core in it is extracted. That row stands in
`signoff/pending` for this reason.

## Input impedance

The chopped input capacitors load the electrodes like a switched-capacitor resistor of
1/(4 f_chop Cin), about 300 kOhm per side at 40 kHz with Cin = 20.8 pF. From a 10 kOhm source this
costs about 0.28 dB, so Cin is 101 units against one unit of Cfb, which places the gain at the pins
and the gain from the source in the same 0.3 dB window at typical.

## Commands

You need the sky130A kit under `$PDK_ROOT`, ngspice with XSPICE and the Icarus `d_cosim`
interface, xschem, Icarus Verilog, tclsh and the sign-off command `signoff`, which is installed on
the project's machines. `signoff` judges every figure against the limits in
`signoff/alpnull.limits.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | Runs the whole amplifier at tt_1v80_27c (calibration, then gain over two 500 Hz periods from 0.5 ms after done) and prints `gain_db`. |
| `make check` | Runs the tcltest tests and the controller testbench, draws the core, then `signoff run signoff/alpnull.toml` on every bench at every corner and, beside it, `signoff run signoff/npath.toml` on the drawn core. This is the test command of CI. |
| `make layout` | Draws npath in Magic from `layout/npath.tcl` into `build/layout/npath.gds`. |
| `make extract` | Runs `signoff run signoff/npath.toml` on the drawn core. |
| `make corners CORNER=ss_1v62_0c` | Runs the amp bench at one corner. |
| `make mc` | Runs 30 fixed-seed mismatch samples of the offset and cal benches at typical and writes them to `runs/mc_tt_1v80_27c.txt`, failures too. |
| `make offset CORNER=...` | Runs the offset bench at one corner without mismatch and writes `runs/offset_CORNER.txt`. |
| `make inject` | Applies a known 20 uV input after calibration at typical, reads it back and writes `runs/inject_tt_1v80_27c.txt`. |
| `make cmstep` | Steps the electrode common mode from 0.6 to 0.3 V and back after calibration at the three corners, reads the gain at each level and writes `runs/cmstep.txt`. |
| `make blocks CORNER=...` | Runs the block benches of the OTA, stage 2, comparator and bias cells at one corner. |
| `make crossings` | Runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges (ff and ss at 1.62 V and 70 C, ff at 1.98 V and 0 C, ss_1v62_0c with resistors and capacitors low, ff_1v98_70c with them high) and writes `runs/crossings.txt`, failures too. |

The first `make` netlists the leaf cells from `xschem/` into `build/netlist/` and compiles the
controller for ngspice's `d_cosim`.

## Blocks

| Cell | Form | Content |
|---|---|---|
| `chopper` | xschem leaf | four NMOS switches of 3/0.15 um, used for the input, output and feedback choppers |
| `inputnet` | xschem leaf | Cin (101 units of 10 x 10 um MIM), Cfb (1 unit), PMOS pseudo-resistors, reset switches, input short |
| `ota` | xschem leaf | folded cascode with an NMOS input pair of 400 um2 per device and continuous-time CMFB to vrep |
| `trimdac` | xschem leaf | 6-bit binary-weighted current steering into the OTA folding nodes, half-step source |
| `npath` | xschem leaf | R_S of 250 kOhm per side, two 40 pF floating MIM capacitors, eight switches and the phase generator with one RC non-overlap |
| `npath_drawn` | xschem leaf | the drawn core's schematic: npath with a phase generator of sky130_fd_sc_hd cells, for LVS of `layout/npath.tcl`; not in the amplifier |
| `stage2` | xschem leaf | NMOS common-source Miller stage with 30 pF per side, 5 pF across the outputs, CMFB to vocm, gate clamps, output short in calibration |
| `comparator` | xschem leaf | StrongARM with SR latch |
| `bias` | xschem leaf | bias current sinks, vcm, vrep and vocm |
| `alpnull` | `spice/alpnull.spice` | the top, with kit buffers on every digital input |
| `cal_ctrl` | `rtl/cal_ctrl.sv` | power-up SAR controller, 32 cycles of wait and 8 cycles a bit, done 80 cycles (0.50 ms) after en |

## Ports of alpnull

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |
| inp, inn | in | common mode 0.3 to 0.6 V | electrode inputs, about 300 kOhm per side at 40 kHz chopping |
| outp, outn | out | common mode 0.6 V | outputs, 5 pF load per side |
| ibias | in | 1 uA into the pin | bias current |
| clk | in | 160 kHz, CMOS | master clock |
| run | in | CMOS | 1 runs the phase generator, 0 parks the choppers straight |
| cal | in | CMOS | 1 shorts the inputs, closes the reset switches, opens the output chopper, clamps the stage-2 gates and adds the half step |
| strobe | in | CMOS | 1 lets the next clock edge fire the comparator |
| trim5 to trim0 | in | CMOS | trim code, 100000 is mid-scale |
| cmp_out | out | CMOS | comparator decision |

## Documents

`doc/design_review.rst` keeps the review of the plan and the run that covers each finding.
`doc/design_notes.rst` keeps each design failure met on the way with its cause and fix.
