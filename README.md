# Alpnull

Alpnull is a chopper-stabilised, capacitively coupled instrumentation amplifier for a wearable ECG
and EEG patch chip on SKY130. Its closed-loop gain of 40 dB is set by Cin/Cfb = 100. A differential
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

Two kinds of run made them. Run A is `.ci/run` on a clean clone of commit 3c2057a, whose
`signoff run` ended SIGNOFF OPEN after 42 minutes on eight cores. Run B is `signoff sim` or a
make target of single benches on the same circuits, at the corners named. The offset bench runs
outside CI (`make offset`).

| Figure | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Run |
|---|---|---|---|---|---|
| Gain at 500 Hz, at the pins (dB) | 39.7 to 40.3 at tt, 39.5 to 40.5 | 40.01 | 40.06 | 39.98 | A |
| Gain at 500 Hz from the 10 kOhm source (dB) | none | 39.74 | 39.75 | 39.74 | A |
| Calibration time after enable (ms) | 2 | 0.80 | 0.80 | 0.80 | A |
| Supply current (uA) | 80 at tt | 21.9 | 21.1 | 23.1 | A |
| OTA residual after calibration, 8 samples (mV) | -0.8 to 0.8 | -0.23 to 0.32 | -0.21 to 0.28 | -0.26 to 0.38 | A |
| OTA offset before trim, 8 samples (mV) | -16 to 16 | -0.69 to -0.07 | -0.66 to -0.05 | -0.75 to -0.11 | A |
| Trim span at the OTA input (mV) | at least 16 | 19.7 | 18.1 | 22.3 | A |
| Input-referred noise at 40 kHz, park mode, .noise estimate (nV/rtHz) | 60 | 43.8 | 40.6 | 49.8 | A |
| Step overshoot on chop-period averages (%) | 15 | 7.1 | 11.4 | 4.4 | A |
| Smallest CMFB phase margin (deg) | at least 45 | 85.3 | 84.8 | 84.3 | A |
| Start-up settling in calibrate mode (us) | 200 | 31.3 | 43.8 | 31.3 | A |
| Four-path rejection of DC against 40 kHz (dB) | at least 25 | 36.3 | 37.8 | 33.2 | A |
| Non-overlap gap between phases (ns) | 20 to 50 in the plan | 28.1 | 29.5 | 28.9 | A |
| Chopper R_on at 0.45 / 0.6 V (ohm) | 2000 | 547 / 721 | 823 / 1632 | 450 / 523 | A |
| Chopper R_on at 0.3 V (ohm) | none | 458 | 585 | 404 | B |
| Amplifier offset, no mismatch (uV) | -20 to 20 | 0.00 | not run | not run | B, reltol 1e-3 |
| Output ripple, no mismatch (mVpp) | 5 (stretch) | 0.35 | not run | not run | B, reltol 1e-3 |
| Read-back of a known 20 uV input (uV) | within 2 uV | 19.3 | not run | not run | `make inject` |

The amplifier offset with mismatch, the model rows, the logic's flow rows, the drawn core and the
planted faults are not built or not run yet. `signoff/pending` lists each with its reason.

## Commands

You need the sky130A kit under `$PDK_ROOT`, ngspice with XSPICE and the Icarus `d_cosim`
interface, xschem, Icarus Verilog, tclsh and the sign-off command `signoff`, which is installed on
the project's machines. `signoff` judges every figure against the limits in
`signoff/alpnull.limits.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | Runs the whole amplifier at tt_1v80_27c (calibration, then gain over two 500 Hz periods from 1 ms after done) and prints `gain_db`. |
| `make check` | Runs the tcltest tests and the controller testbench, then `signoff run signoff/alpnull.toml` on every bench at every corner. This is the test command of CI. |
| `make corners CORNER=ss_1v62_0c` | Runs the amp bench at one corner. |
| `make mc` | Runs 30 fixed-seed mismatch samples of the offset and cal benches at typical and writes them to `runs/mc_tt_1v80_27c.txt`, failures too. |
| `make offset CORNER=...` | Runs the offset bench at one corner without mismatch and writes `runs/offset_CORNER.txt`. It is too long for CI. |
| `make inject` | Applies a known 20 uV input after calibration at typical, reads it back and writes `runs/inject_tt_1v80_27c.txt`. |
| `make blocks CORNER=...` | Runs the block benches of the OTA, stage 2, comparator and bias cells at one corner. |

The first `make` netlists the leaf cells from `xschem/` into `build/netlist/` and compiles the
controller for ngspice's `d_cosim`.

## Blocks

| Cell | Form | Content |
|---|---|---|
| `chopper` | xschem leaf | four NMOS switches, used for the input, output and feedback choppers |
| `inputnet` | xschem leaf | Cin (100 units of 10 x 10 um MIM), Cfb (1 unit), PMOS pseudo-resistors, reset switches, input short |
| `ota` | xschem leaf | folded cascode with an NMOS input pair of 400 um2 per device and continuous-time CMFB to vrep |
| `trimdac` | xschem leaf | 6-bit binary-weighted current steering into the OTA folding nodes, half-step source |
| `npath` | xschem leaf | R_S of 250 kOhm per side, two 40 pF floating MIM capacitors, eight switches and the phase generator with one RC non-overlap |
| `stage2` | xschem leaf | NMOS common-source Miller stage with 30 pF per side, CMFB to vocm, gate clamps |
| `comparator` | xschem leaf | StrongARM with SR latch |
| `bias` | xschem leaf | bias current sinks, vcm, vrep and vocm |
| `alpnull` | `spice/alpnull.spice` | the top, with kit buffers on every digital input |
| `cal_ctrl` | `rtl/cal_ctrl.sv` | power-up SAR controller |

## Ports of alpnull

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |
| inp, inn | in | common mode 0.3 to 0.6 V | electrode inputs |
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
