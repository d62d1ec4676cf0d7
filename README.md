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

## Status

| Item | State |
|---|---|
| Schematic | every block an xschem leaf cell, the top hand-written SPICE |
| Simulation at corners | every row at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c in CI, with the whole circuit and the controller through d_cosim |
| Mismatch | 8 fixed-seed samples a corner in CI for the offset, residual, ripple and cal rows, 30 at typical in `make mc` |
| Layout | npath (the four-path core) and the chopper drawn in Magic; the other cells are not drawn |
| DRC | clean on npath and the chopper (the kit's KLayout deck and Magic's rules) |
| LVS | npath and the chopper match their schematics in netgen |
| Extraction | capacitance of npath and the chopper; every whole-circuit bench simulates them extracted |
| Model | built; gain within 0.023 dB of the transistors at every corner, CMRR from the model 140 to 150 dB |
| Logic bench | built; cal_ctrl on the model and the reset test, no failure and no unknown output |
| Flow | built; cal_ctrl routed on sky130hd with no violation and positive slack at the slow and fast corners |
| Datasheet | `make datasheet` writes `doc/datasheet.md` from the sign-off runs and the records |

Every row of the specification is met, and `signoff/pending` holds no row.

## Results

Run I is `.ci/run` on a clean clone of commit b7d6a1e on this machine, with an empty HOME: 1,450 s
of wall time, 174 CPU minutes and 1,372,645 accepted time points. All three sign-offs ended
SIGNOFF PASS. The table below is generated from the values.csv that the three `signoff run`s
left. Each cell is the least and greatest value at a corner over all its values there: the eight
mismatch samples of the offset, cal and ripple rows, the four inserted offsets of cal_insert, the
OTA and stage-2 parts of cmfb. In the Netlist column, schematic means the leaf cells as transistors with
estimated wire loads on the top-level nets, and "with chopper, npath extracted" marks the rows
whose bench holds the drawn cells, which every such bench simulates from their extracted layout
(Drawn core, below); signoff itself names these rows schematic, because the other cells are not
drawn. "configured" marks the rows of the filter bench in the amplifier's configuration, "model"
the rows of the model bench, whose block decks see the chopper and npath extracted, and "logic"
the rows of the controller's benches and flow. The last two rows are the drawn core's and the
chopper's own runs.

| Row | Limit | Unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Netlist |
|---|---|---|---|---|---|---|
| gain_typ | 39.7 to 40.3 | dB | 40.12 | not judged | not judged | schematic with chopper, npath extracted |
| gain | 39.5 to 40.5 | dB | 40.12 | 40.16 | 40.07 | schematic with chopper, npath extracted |
| amp_offset | -20 to 20 | uV | -1.103 to 0.8325 (8 values) | -1.167 to 0.9306 (8 values) | -1.041 to 0.7424 (8 values) | schematic with chopper, npath extracted |
| ota_residual | -0.8 to 0.8 | mV | -0.2365 to 0.2593 (8 values) | -0.2357 to 0.2607 (8 values) | -0.2207 to 0.2626 (8 values) | schematic with chopper, npath extracted |
| rejection | at least 25 | dB | 36.05 | 35.06 | 34.2 | configured |
| noise | at most 60 | nV/rtHz | 44.98 | 41.56 | 51.2 | schematic with chopper, npath extracted |
| cal_time | 0 to 2 | ms | 0.4963 | 0.4963 | 0.4963 | schematic with chopper, npath extracted |
| supply | 0 to 80 | uA | 22.69 | not judged | not judged | schematic with chopper, npath extracted |
| ripple | at most 5 (stretch) | mVpp | 0.05427 to 0.2361 (8 values) | 0.05553 to 0.1907 (8 values) | 0.0422 to 0.3319 (8 values) | schematic with chopper, npath extracted |
| cmrr | at least 90 (stretch) | dB | 146.1 | 140 | 149.7 | model, blocks on the schematic with chopper, npath extracted |
| ota_pretrim | -16 to 16 (stretch) | mV | -1.091 to 0.4568 (8 values) | -1.012 to 0.4201 (8 values) | -1.202 to 0.5075 (8 values) | schematic with chopper, npath extracted |
| overshoot | 0 to 15 | % | 8.563 | 11.44 | 5.357 | schematic with chopper, npath extracted |
| cmfb_margin | at least 45 | deg | 70.81 to 85.28 (2 values) | 72.23 to 86.23 (2 values) | 69.04 to 84.35 (2 values) | schematic with chopper, npath extracted |
| startup | 0 to 200 | us | 37.5 | 43.75 | 31.25 | schematic with chopper, npath extracted |
| model_gain | -0.2 to 0.2 | dB | 0.02156 | 0.02272 | 0.01925 | model, blocks on the schematic with chopper, npath extracted |
| rtl_bench | 0 to 0 |  | 0 | not judged | not judged | logic |
| rtl_reset | 0 to 0 |  | 0 | not judged | not judged | logic |
| flow_violations | 0 to 0 |  | 0 | not judged | not judged | logic |
| setup_slow | at least 0 | ns | 1873 | not judged | not judged | logic |
| hold_slow | at least 0 | ns | 0.4135 | not judged | not judged | logic |
| setup_fast | at least 0 | ns | 1874 | not judged | not judged | logic |
| hold_fast | at least 0 | ns | 0.2612 | not judged | not judged | logic |
| offset_settle | at most 2 | uV | 0.007332 to 0.06423 (8 values) | 0.01728 to 0.3621 (8 values) | 0.009571 to 0.08901 (8 values) | schematic with chopper, npath extracted |
| handover_offset | -20 to 20 | uV | -3.709 | 7.604 | -15.36 | schematic with chopper, npath extracted |
| handover_ota_input | -0.8 to 0.8 | mV | -0.04379 | -0.0886 | 0.136 | schematic with chopper, npath extracted |
| cal_inserted_residual | -0.8 to 0.8 | mV | -0.2431 to 0.105 (4 values) | -0.2633 to 0.2633 (4 values) | -0.3472 to 0.03542 (4 values) | schematic with chopper, npath extracted |
| cal_inserted_pretrim | -1 to 1 | mV | -0.04672 to 0.0505 (4 values) | -0.04518 to 0.05328 (4 values) | -0.07286 to 0.07542 (4 values) | schematic with chopper, npath extracted |
| step_gain | 95 to 105 | V/V | 97.6 | 97.17 | 98.04 | schematic with chopper, npath extracted |
| phase_order_amp | 0 to 0 |  | 0 | 0 | 0 | schematic with chopper, npath extracted |
| phase_order_offset | 0 to 0 |  | 0 (8 values) | 0 (8 values) | 0 (8 values) | schematic with chopper, npath extracted |
| phase_order_handover | 0 to 0 |  | 0 | 0 | 0 | schematic with chopper, npath extracted |
| phase_order_step | 0 to 0 |  | 0 | 0 | 0 | schematic with chopper, npath extracted |
| startup_ota_cm | -20 to 20 | mV | 7.326 | 8.063 | 6.72 | schematic with chopper, npath extracted |
| startup_out_cm | -20 to 20 | mV | 13.09 | 10.52 | 15.23 | schematic with chopper, npath extracted |
| startup_vcm | 0.85 to 1.15 | V | 1.005 | 1.079 | 0.9137 | schematic with chopper, npath extracted |
| startup_gates | -5 to 5 | mV | -2e-06 | -7.998e-06 | 9.986e-08 | schematic with chopper, npath extracted |
| cmfb_dc_gain | at least 20 | dB | 39.36 to 62.13 (2 values) | 38.95 to 61.99 (2 values) | 39.44 to 60.53 (2 values) | schematic with chopper, npath extracted |
| cmfb_margin_cal | at least 45 | deg | 70.81 | 72.23 | 69.04 | schematic with chopper, npath extracted |
| cmfb_margin_handover | at least 45 | deg | 180 | 151.2 | 180 | schematic with chopper, npath extracted |
| cmfb_margin_run | at least 45 | deg | 160.2 | 152.5 | 141.2 | schematic with chopper, npath extracted |
| dac_span | at least 16 | mV | 19.73 | 18.06 | 22.4 | schematic with chopper, npath extracted |
| filter_gap | 20 to 50 | ns | 35.4 | 47.1 | 27.6 | configured |
| chop_margin | at least 0 | ns | 8 | 14.1 | 5.4 | configured |
| chopper_ron_in | at most 2000 | ohm | 405 | 629.1 | 325 | schematic with chopper extracted |
| chopper_ron_fb | at most 2000 | ohm | 542.5 | 1596 | 364 | schematic with chopper extracted |
| chopper_ron_out | at most 2000 | ohm | 538.4 | 1544 | 363.2 | schematic with chopper extracted |
| chopper_ron_in_low | at most 2000 | ohm | 331.4 | 434.9 | 287.1 | schematic with chopper extracted |
| chopper_ron_in_high | at most 2000 | ohm | 546.8 | 1283 | 384.2 | schematic with chopper extracted |
| gain_ratio | 100 to 102 |  | 101 | 101 | 101 | schematic |
| rejection | at least 25 | dB | 36.05 | 35.06 | 34.2 | layout |
| ron | at most 2000 | ohm | 628.1 | 1952 | 412 | layout |

Generated by scripts/results_table.py from the values.csv of Run I.

The ripple row is read with zero differential input. A signal adds output content at the chopping
frequency that this figure leaves out.

cmfb_margin_handover reads 180 where the OTA's common-mode loop gain in the hand-over never reaches
0 dB, because R_S into the diode-tied stage-2 gates holds node a there (Design notes, Common-mode
loop at 11 degrees in calibration).

The cal_insert bench puts a known offset in series with the OTA inputs during calibration, so
that the trim must move far from its reset code. The residuals and codes below are run I's, the
same as run H's. The residual must stay within 0.8 mV, and the offset read before trim less the inserted one within
1 mV, which shows that the insert reached the OTA with its sign.

| Inserted offset (mV) | tt_1v80_27c residual (mV), code | ss_1v62_0c residual (mV), code | ff_1v98_70c residual (mV), code |
|---|---|---|---|
| +16 | 0.083, 57 | 0.263, 59 | 0.035, 54 |
| -16 | -0.083, 6 | -0.263, 4 | -0.035, 9 |
| +5 | -0.243, 40 | 0.204, 40 | -0.272, 39 |
| -12 | 0.105, 12 | 0.228, 10 | -0.347, 15 |

The offset before trim read the inserted offset to within 0.08 mV in every case.

Records kept outside CI, each in `runs/` with its exit status (`make mc` also keeps the values of
every sample in runs/mc_tt_1v80_27c.csv):

| Record | Circuit | Result |
|---|---|---|
| `make mc` (runs/mc_tt_1v80_27c.txt) | commit 15b0578 (an uncommitted change to the datasheet script only), extracted core and chopper | 30 samples at tt_1v80_27c: amp_offset -1.34 to 0.83 uV, ripple 0.045 to 0.29 mVpp at zero differential input, ota_residual -0.292 to 0.275 mV, offset before trim -1.75 to 1.42 mV, codes 29 to 34 |
| `make crossings` (runs/crossings.txt) | commit c49360a (uncommitted changes to documents, records, the model and the datasheet script only), extracted core | every block bench at the five range crossings, every row met; cmfb_margin_cal 67.6 to 73.5 degrees, filter_gap 26.9 to 45.3 ns, chop_margin 5.3 to 13.2 ns, rejection 31.6 to 37.6 dB, and every comparator decision right (Design notes, Comparator decisions at a high input common mode) |
| `make cmpmc` (runs/cmpmc_tt_1v80_27c.txt) | comparator cell of 319b887, block benches | 30 samples at tt_1v80_27c: every decision right at 30 mV, offset -19.1 to 24.1 mV (sigma 11 mV) |
| `make cmstep` (runs/cmstep.txt) | commit 39126a4, extracted core and chopper, trtol 7 | gain 40.06 to 40.16 dB at 0.3 V common mode and after the return at the three corners; lowest OTA gate common mode 0.619 V and lowest tail drain voltage 0.190 V at ff_1v98_70c, against a tail Vdsat of about 0.145 V |
| `make noise-density` (runs/noise_density.txt) | commit c49360a (uncommitted changes to documents and records only), parked amplifier, .noise estimate | 923, 915 and 966 nV/rtHz at 10 Hz, 45.0, 41.6 and 51.2 nV/rtHz at 40 kHz at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c; the low end is the parked amplifier's flicker noise, which chopping moves away in operation |
| `make inject` (runs/inject_tt_1v80_27c.txt) | commit 39126a4, extracted core and chopper, trtol 1 and reltol 1e-4 | 19.31 uV read back from a known 20 uV input at tt_1v80_27c |

The model's records are in the Model section below.

## Simulation cost

CI's budget is counted, not timed: at most 1.4 million accepted time points summed over every
ngspice run of `.ci/run`, of which the model bench's own runs may take 0.2 million and the rest
1.2 million. `.ci/run` sums the "Accepted timepoints" of the `rusage all` at the end of every
ngspice run log, and of every deck that a command bench ran (`scripts/timepoints.tcl`), prints the sum on its last line beside its
wall and CPU time, and fails above the budget or on a run log without the count. The table is run
I's (Results), by bench folder of `build/signoff/`.

| Bench folder | Runs in CI | Accepted time points a run | Accepted time points in all |
|---|---|---|---|
| alpnull/faults/cfb_two_units/run/spec/model_input | 3 | 0 (DC, AC or noise only) | 0 |
| alpnull/faults/chopper_long_switch/run/spec/chopper | 3 | 0 (DC, AC or noise only) | 0 |
| alpnull/spec/amp | 3 | 62,837 to 63,239 | 189,152 |
| alpnull/spec/cal | 24 | 4,533 to 5,420 | 116,534 |
| alpnull/spec/cal_insert | 12 | 4,637 to 4,952 | 58,100 |
| alpnull/spec/chopper | 3 | 0 (DC, AC or noise only) | 0 |
| alpnull/spec/cmfb | 3 | 0 (DC, AC or noise only) | 0 |
| alpnull/spec/dacspan | 3 | 2,027 to 2,029 | 6,084 |
| alpnull/spec/filter | 3 | 11,276 to 11,847 | 34,547 |
| alpnull/spec/handover | 3 | 23,043 to 23,258 | 69,537 |
| alpnull/spec/model | 21 (7 decks a corner) | 0 to 57,903 | 180,258 |
| alpnull/spec/model_input | 3 | 0 (DC, AC or noise only) | 0 |
| alpnull/spec/noise | 3 | 0 (DC, AC or noise only) | 0 |
| alpnull/spec/offset | 24 | 22,666 to 23,840 | 557,639 |
| alpnull/spec/startup | 3 | 4,349 to 4,470 | 13,279 |
| alpnull/spec/step | 3 | 37,472 to 37,879 | 112,968 |
| chopper/faults/chopper_long_switch/run/spec/ron | 3 | 0 (DC, AC or noise only) | 0 |
| chopper/spec/ron | 3 | 0 (DC, AC or noise only) | 0 |
| npath/spec/filter | 3 | 11,276 to 11,847 | 34,547 |
| all | | | 1,372,645 |

Run I took 1,450 s of wall time and 174 CPU minutes on this machine with eight cores; run H took
1,780 s and 183 CPU minutes while `make model` and the model records ran beside it, and run E
5,709 s and 736 CPU minutes (about 2.7 million points). The model bench's transistor gain run takes
57,549 to 57,903 points a corner, and its network deck 2,369 to 2,384; its other decks are DC, AC or noise. The cuts that brought the sum
down, and what each was checked against, are in the design notes (Whole-circuit benches within
the CI budget): the controller at a 100 ns timescale and trtol 7 in every deck with the d_cosim
controller, reltol 1e-3 in every CI bench but the filter, a 100 us bias wait, run leading cal by
100 us so that the windows open 0.5 ms after done, one 500 Hz period in the amp bench, the step
0.39 ms after done, and the filter bench at trtol 7. Every whole-circuit bench keeps a 200 ns
maximum step, and each counts the phase generator's faults after done in a row of its own
(phase_order_amp, phase_order_offset, phase_order_handover, phase_order_step). The cal bench
forces 2 ns steps around each comparator decision. Records of linearity and spectra (make inject)
keep trtol 1.

## Drawn core

The four-path core `npath` is drawn in Magic by `layout/npath.tcl` with the kit's device
generators, and `make layout` writes `build/layout/npath.gds`. C_A and C_B form a 10 by 10 array
of 25 by 25 um MIM units. The inner 8 by 8 units are assigned by row in the order A B B A A B B A,
so both banks share one centroid, and a ring of 36 dummy units tied to vss gives every active unit
the same neighbours. The eight path switches sit in one row above the array, with the ap switches
mirrored by the an switches and each phase line fed down the axis. Each side of R_S is ten
res_high_po segments of 25 kOhm, and the two sides are interleaved in one row of 22 segments with
a dummy at each end, tied to vss. The phase generator is the transistor circuit of
`xschem/npath.sch`. Its 120 transistors stand in one NMOS row and one PMOS row on either side of a
channel of 19 metal 3 tracks, one gate column each, and the delay resistor and capacitor sit at
the end of the row. Eight MIM capacitors of 64 fF, one on each latch node of the counter, stand in
a row under the flip-flops, so that no latch can flip within one long time step (Design notes,
Counter latches that flipped at the end of blank under trtol 7). The chopper clocks change only
while the blanking pulse is high and every phase is low.

| Item | Value |
|---|---|
| Area | 127,139 um2 (about 290 by 440 um) |
| Transistors | 128 (8 path switches, 120 in the phase generator) |
| MIM units | 64 active and 36 dummy, plus the delay capacitor and 8 latch capacitors of 5.5 by 5.5 um |
| R_S segments | 20 active and 2 dummy |
| Extracted wiring capacitance | 5.55 pF |

![Layout of npath](doc/npath_layout.png)

`make png` writes the picture above from the GDS with `scripts/layout_png.py`.

The amplifier's configuration gives npath and the chopper their layouts, so signoff extracts both
and every whole-circuit bench simulates the extracted netlists. The estimated wire loads of
`spice/alpnull.spice` stay only on the nets between blocks. `make extract` runs
`signoff run signoff/chopper.toml` and then `signoff run signoff/npath.toml`: DRC (the kit's
KLayout deck and Magic's full rules), netgen LVS against the amplifier's own schematics,
capacitance extraction and the benches on the extracted cells. The planted fault
`tests/faults/rs_open_via.patch` removes one via of R_S and is caught by LVS.

The filter bench holds only drawn cells, so signoff judges the rejection row on the extracted
netlists. Its reference comes from a 0.65 V source, above every vrep of the bias cell (0.553 to
0.624 V over the corners and crossings), through 56 kOhm, the largest output resistance of the
bias cell at vrep over the three corners (`benches/bias_rout.sp`, a test current into vrep with
the sinks into PMOS diodes and 2 pF on vrep). The drawn chopper loads each of the core's clock
outputs. The row read 36.05, 35.06 and 34.20 dB at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c in run G.

### Chopper

The chopper is drawn by `layout/chopper.tcl`, and `make layout` writes `build/layout/chopper.gds`
beside the core. Its four switches (3/0.15 um) stand in one row, the ck pair M1 and M2 left of the
cell's axis and the ckb pair M3 and M4 mirrored to the right, so that ip and in, and ck and ckb,
exchange places in the mirror image. Each switch sits in the generator's substrate tap ring, the
rings share their sides, and a metal 1 rail under the row ties them to vss. The clock lines run
on metal 1 over the row, the input buses on metal 3 above them and the output buses on metal 3
under the rail. The buses ip and in lie on two tracks, so the mirror holds only up to them: in the
extracted netlist ck couples 169 aF to ip against 154 aF from ckb to in, and ip has 1.05 fF to vss
against 1.23 fF on in.

| Item | Value |
|---|---|
| Area | 59.3 um2 |
| Transistors | 4 (M1 to M4, nfet_01v8, 3/0.15 um, body at vss) |
| Extracted wiring capacitance | 9.9 fF |

| Port | Layer | Function |
|---|---|---|
| ip, in | metal 3 | inputs |
| op, on | metal 3 | outputs, ip to op and in to on while ck is high, crossed while ckb is high |
| ck, ckb | metal 1 | clocks |
| vss | metal 1 | body and tap rings |

`signoff/chopper.toml` checks the cell alone at the three corners of the core: DRC, LVS against
`xschem/chopper.sch`, extraction and one row, the worst on-resistance of the four switches in
both clock positions at a common mode of 0.65 V, the highest that the chopper passes in the
amplifier. The row must stay at most 2000 ohm and read 628, 1952 and 412 ohm at tt_1v80_27c,
ss_1v62_0c and ff_1v98_70c. Note that the extracted switches carry no source and drain resistance
(nrd, nrs), which the schematic's do, so the same bench on the schematic reads 675, 1999 and
459 ohm, with almost no margin at ss_1v62_0c. The planted fault `tests/faults/chopper_long_switch.patch` draws M3
with L 1.5 um in both the schematic and the layout script. LVS still matches, and the row of the
cell and the amplifier's chopper_ron_in both fail.

## Input impedance

The chopped input capacitors load the electrodes like a switched-capacitor resistor of
1/(4 f_chop Cin), about 300 kOhm per side at 40 kHz with Cin = 20.8 pF. From a 10 kOhm source this
costs about 0.28 dB, so Cin is 101 units against one unit of Cfb, which places the gain at the pins
and the gain from the source in the same 0.3 dB window at typical.

## Model

`model/alpnull.sv` is a real-number SystemVerilog model of the amplifier with the pins of the
SPICE top: vdd, vss, inp, inn, outp, outn and ibias as `real`, and clk, run, cal, strobe, trim5 to
trim0 and cmp_out as logic. It runs in Icarus (`iverilog -g2012`) and can stand in for the
transistors in a chip's simulations. Its inputs are the electrode voltages behind SOURCE_OHMS per
side (0 by default, so that they are the pin voltages), and its outputs are the output pin voltages
around VOCM. It steps a half circuit every STEP_NS (25 ns) and follows the same phases as the
circuit:

- The input chopper charges the outer plate of Cin through the source and its switch (backward
  Euler), and the gate sits at (Cin u + Cfb w + q) / (Cin + Cfb + Cgate), with w the chopped
  output and q the charge left by the reset switches. The plate current through the source gives
  the switched-capacitor input impedance of about 1/(4 f_chop Cin) without a separate term.
- The OTA drives gm1 times the gate voltage, its offset and the trim into node a, where its output
  resistance A1/gm1, the network capacitor of the present phase (CNET through RSW) and R_S to the
  output chopper meet. The four phases follow a counter on clk while run is high, each after a
  non-overlap gap of GAP_NS, and the choppers turn between phases 2 and 3 and between 4 and 1.
- Stage 2 is a Miller stage with gm2, A2/gm2, Cm, its gate capacitance and the output load. It
  is clamped and shorted while cal is high and run low, and tied gate to drain while run leads cal.
- The trim adds (31.5 - code) DAC_STEP at the OTA input, and DAC_HALF more while cal is high. The
  comparator decides on node a at each rising clk edge while strobe is high.
- The input-referred noise density is added at the OTA input outside calibration. An input
  common mode couples through the mismatch of Cin (cin_mismatch) and through the chopped mismatch
  of the input switches (ron_mismatch).

The variables ota_offset, amp_offset, cin_mismatch, ron_mismatch, noise_density and noise_seed
can be set by a testbench while it runs. The parameters default to the block figures at
tt_1v80_27c.

### Parameters from the blocks

The `model` bench (`scripts/model.tcl`) runs short block decks at the corner being judged, through
the corner's header and the cells that signoff gives it (the chopper and npath from their
extracted layouts), writes the parameters, runs the model and then a transistor gain run of its
own. The transistor run (`benches/model_gain.sp`) drives 1 mV at 500 Hz through 10 kOhm per side,
steps through reset and lead as the controller does with the trim held at mid-scale and no trial,
and measures one signal period 0.5 ms after cal falls, as the model run does.

| Parameter | Block deck | Read as |
|---|---|---|
| CIN, CFB, CGATE | `benches/model_input.sp` | gate current with each plate driven, the OTA biased and the top's wire load on the gates |
| GM1, A1, DAC_STEP, DAC_HALF | `benches/ota_block.sp` | gm1 from the gain with and without R_S, the DAC's codes 0, 31, 32 and 63 and the half step |
| RON_IN, RON_OUT | `benches/chopper.sp` | on-resistance at the electrode common mode and at vrep |
| RS, CNET, RSW, GAP_NS | `benches/model_network.sp` | node a of npath with every path open and with phi1 on, and the phi1 to phi2 gap |
| GM2, A2, CM, CGATE2, COUT | `benches/model_stage2.sp` | gain into 5 pF, short-circuit current, gate and output currents |
| NOISE_DENSITY | `benches/noise.sp` | the input-referred .noise estimate at 40 kHz of the parked amplifier |

The comparator's offset is not taken at each corner. It read 0.125 mV at node a in `make blocks`
at tt_1v80_27c, and a sigma of 11 mV under mismatch (`make cmpmc`); divided by A1 of about 7,000
that is under 2 uV at the OTA input, against a trim step of 0.6 mV. Its transient search alone
would cost 80,000 time points a corner.

The CMRR at 50 Hz takes the mismatch of Cin from the kit's MIM capacitor model (the SKY130
primitive device models, cap_mim_m3_1, whose mismatch term is 2.8 % um over the square root of
the area) and that of the input switches from the kit's nfet_01v8 mismatch parameters (threshold
and oxide slopes over the square root of W L, at an overdrive of vdd less 0.45 V less 0.5 V). The
model's output is linear in each mismatch, so one run of each at one sigma gives the output of 30
fixed-seed draws, and the row takes the worst.

### Model against the transistors

`make model` at commit c49360a (runs/model.txt) read:

| Corner | Model gain at the pins | Transistors | Error | Error from the source | CMRR, worst of 30 draws |
|---|---|---|---|---|---|
| tt_1v80_27c | 40.140 dB | 40.118 dB | 0.022 dB | 0.011 dB | 146.1 dB |
| ss_1v62_0c | 40.186 dB | 40.163 dB | 0.023 dB | 0.011 dB | 140.0 dB |
| ff_1v98_70c | 40.093 dB | 40.074 dB | 0.019 dB | 0.010 dB | 149.7 dB |

The specification asks for 0.2 dB at 500 Hz. Note that the transistor run holds the trim at
mid-scale, so it has no calibration, and that its gain at tt_1v80_27c agrees within 0.001 dB
with the amp bench's after calibration. In the model, the mismatch of Cin puts the common mode on the OTA
gates at baseband, where the chopped loop treats it like OTA offset, and the chopped mismatch of
the input switches gives an input error of the order of the switch resistance difference times
the current into Cin, 20 nV for 1 V at 50 Hz at one sigma. Both leave the CMRR far above the 90 dB
of the specification. The model leaves out the mismatch of the electrodes themselves.

Records of the model, each with the parameters of that `make model` run:

| Record | Result |
|---|---|
| `make model-frequency` (runs/model_frequency.txt) | commit c49360a, with uncommitted changes that the records do not read: 40.07 to 40.08 dB at 10 Hz, 40.09 to 40.19 dB at 500 Hz, a peak of 40.10 to 40.49 dB near 1 kHz, and 28.4 to 31.3 dB at 5 kHz at the three corners. The pseudo-resistors' high-pass corner is not in the model |
| `make model-amplitude` (runs/model_amplitude.txt) | commit c49360a, as above: gain within 0.0005 dB from 0.1 to 10 mVpp at each corner, THD 0.007 to 0.059 %, largest at the smallest input (the model has no nonlinear element inside this range, so this is the model's numerical floor, not a prediction) |
| `make model-spectrum` (runs/model_spectrum.txt) | commit c49360a, as above: 16,384 points at 1.25 us with the noise density of each corner; at tt_1v80_27c the tone reads -20.5 dBV in its nearest bin, the third harmonic -84 dBV, the 40 kHz ripple -82 dBV and the floor between 2 and 20 kHz about -111 dBV in 49 Hz bins |
| `make model-residual` (runs/model_residual.txt) | commit c49360a, as above: 1,001 offsets from -22 to +22 mV at each corner; every calibration inside the trim range ended within one step, -0.30 to 0.32 mV at tt_1v80_27c, -0.28 to 0.29 mV at ss_1v62_0c and -0.34 to 0.36 mV at ff_1v98_70c, and the offsets beyond the range ended at code 0 or 63 |

## Calibration logic

`rtl/cal_ctrl.sv` is checked three ways, each a command bench of `signoff/alpnull.toml` that runs
once, because no corner of the amplifier bears on it.

| Check | Files | What it does |
|---|---|---|
| Bench on the model | `tb/cal_ctrl_model_tb.sv` | cal_ctrl drives the model with its tt_1v80_27c parameters over 63 OTA offsets from -40 to +40 mV, in rising order, with cases 20 uV either side of the code boundaries and beyond both ends of the trim range. Each calibration must end within 2 ms of en, with a residual within one DAC step (or the end code beyond the range), and the codes must not fall as the offset rises. en is also dropped at 14 points of a calibration (wait, mid-bit, last bit, lead), and the next calibration must end with the same code and time as an uninterrupted one. |
| Reset test | `tb/cal_ctrl_reset.sv` | Every input is x before and during reset. The outputs are counted for x or z just after reset asserts, at the end of reset and after the release. |
| OpenROAD flow | `flow/`, `scripts/flow.sh` | The kit's stock flow on sky130hd at 160 kHz with the slow and fast Liberty corners (ss_100C_1v60 and ff_n40C_1v95), then one OpenSTA session per corner on the routed layout with a 5 % derate, the detailed router's DRC, check_antennas and a count of unrouted nets. |

`scripts/rtl.tcl` runs the first two and prints rtl.failures and rtl.reset_unknowns; both read 0.
`scripts/flow.sh` prints flow.violations (0), the setup slack (1873.1 ns slow, 1874.2 ns fast)
and the hold slack (0.41 ns slow, 0.26 ns fast), in about 90 s. The SDC gives every input and
output a fifth of the period against the mean clock arrival. Note that rst_n is timed like the
other inputs, because cal_ctrl has no reset synchroniser, so its source must release it in step
with clk. The fastest Liberty corner of the kit is at 1.95 V, just under the 1.98 V of the
amplifier's fast corner.

## Commands

You need the sky130A kit under `$PDK_ROOT`, ngspice with XSPICE and the Icarus `d_cosim`
interface, xschem, Icarus Verilog, tclsh, Magic, netgen, OpenROAD with Yosys and the OpenROAD flow
under `$FLOW_HOME`, and the sign-off command `signoff`, which is installed on the project's
machines. `signoff` judges every figure against the limits in
`signoff/alpnull.limits.toml`. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | Runs the whole amplifier at tt_1v80_27c (calibration, then gain over one 500 Hz period from 0.5 ms after done) and prints `gain_db`. |
| `make check` | Runs the tcltest tests and the controller testbench, draws the core and the chopper, runs `signoff run signoff/chopper.toml`, then `signoff run signoff/alpnull.toml` on every bench at every corner and, beside it, `signoff run signoff/npath.toml` on the drawn core. This is the test command of CI. |
| `make layout` | Draws npath and the chopper in Magic from `layout/npath.tcl` and `layout/chopper.tcl` into `build/layout/npath.gds` and `build/layout/chopper.gds`. |
| `make extract` | Runs `signoff run signoff/chopper.toml` and `signoff run signoff/npath.toml` on the drawn cells. |
| `make png` | Writes `doc/npath_layout.png` from the drawn core's GDS. |
| `make corners CORNER=ss_1v62_0c` | Runs the amp bench at one corner. |
| `make mc` | Runs 30 fixed-seed mismatch samples of the offset and cal benches at typical and writes them to `runs/mc_tt_1v80_27c.txt`, failures too. |
| `make offset CORNER=...` | Runs the offset bench at one corner without mismatch and writes `runs/offset_CORNER.txt`. |
| `make inject` | Applies a known 20 uV input after calibration at typical, reads it back and writes `runs/inject_tt_1v80_27c.txt`. |
| `make cmstep` | Steps the electrode common mode from 0.6 to 0.3 V and back after calibration at the three corners, reads the gain at each level and writes `runs/cmstep.txt`. |
| `make blocks CORNER=...` | Runs the block benches of the OTA, stage 2, comparator and bias cells at one corner, with the comparator's offset. |
| `make cmpmc` | Runs 30 fixed-seed mismatch samples of the comparator's decision and offset benches at typical and writes them to `runs/cmpmc_tt_1v80_27c.txt`, failures too. |
| `make model` | Runs the model bench at the three corners (block decks, the model, and the transistor gain run of its own), prints the model's and the transistors' gain and the CMRR, and writes `runs/model.txt` with every parameter, failures too. |
| `make model-frequency`, `make model-amplitude`, `make model-spectrum`, `make model-residual` | Run the model at the three corners with the parameters of the last `make model`, and write the gain against frequency, the gain and THD against input amplitude up to 10 mVpp, the output spectrum with 1 mV peak differential in (as the amp bench), and the residual after calibration by cal_ctrl over 1,001 OTA offsets to `runs/model_*.txt`, failures too. |
| `make rtl-bench` | Runs cal_ctrl on the model and the reset test, as the rtl bench does. |
| `make reset` | Runs the Icarus reset test of cal_ctrl alone. |
| `make flow` | Runs the OpenROAD flow on cal_ctrl and prints its routing violations and its setup and hold slack at the slow and fast corners. |
| `make noise-density` | Runs a .noise sweep from 10 Hz to 200 kHz of the parked amplifier at the three corners and writes the input-referred density to `runs/noise_density.txt`, failures too. |
| `make datasheet` | Writes `doc/datasheet.md` and its plots from `build/signoff/*/spec/values.csv` (set `DATASHEET_VALUES` for another folder and `DATASHEET_RUN` to name the run) and the records in `runs/`. |
| `make crossings` | Runs the shortest bench of each block at the crossings of the supply, temperature and passive ranges (ff and ss at 1.62 V and 70 C, ff at 1.98 V and 0 C, ss_1v62_0c with resistors and capacitors low, ff_1v98_70c with them high) and writes `runs/crossings.txt`, failures too. |

The first `make` netlists the leaf cells from `xschem/` into `build/netlist/` and compiles the
controller for ngspice's `d_cosim`.

## Blocks

| Cell | Form | Content |
|---|---|---|
| `chopper` | xschem leaf, drawn | four NMOS switches of 3/0.15 um, used for the input, output and feedback choppers |
| `inputnet` | xschem leaf | Cin (101 units of 10 x 10 um MIM), Cfb (1 unit), PMOS pseudo-resistors, reset switches, input short |
| `ota` | xschem leaf | folded cascode with an NMOS input pair of 400 um2 per device and continuous-time CMFB to vrep on half of each sink |
| `trimdac` | xschem leaf | 6-bit binary-weighted current steering into the OTA folding nodes, half-step source |
| `npath` | xschem leaf, drawn | R_S of 250 kOhm per side, two 40 pF floating MIM capacitors, eight switches and the phase generator with one RC non-overlap, 64 fF on each counter latch node and chopper clocks that move only between phases |
| `stage2` | xschem leaf | NMOS common-source Miller stage with 30 pF per side, 5 pF across the outputs, CMFB to vocm, gate clamps and output short in calibration, gate-to-drain ties while run leads cal |
| `comparator` | xschem leaf | StrongARM with SR latch |
| `bias` | xschem leaf | bias current sinks, vcm, vrep and vocm |
| `alpnull` | `spice/alpnull.spice` | the top, with kit buffers on every digital input |
| `cal_ctrl` | `rtl/cal_ctrl.sv` | power-up SAR controller, 16 cycles of wait and 8 cycles a bit, run 64 cycles after en, then cal low and done 16 cycles later (0.50 ms after en) |

## Ports of alpnull

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | supply and ground |
| inp, inn | in | common mode 0.3 to 0.6 V | electrode inputs, about 300 kOhm per side at 40 kHz chopping |
| outp, outn | out | common mode 0.6 V | outputs, 5 pF load per side |
| ibias | in | 1 uA into the pin | bias current |
| clk | in | 160 kHz, CMOS | master clock |
| run | in | CMOS | 1 runs the phase generator, 0 parks the choppers straight |
| cal | in | CMOS | 1 shorts the inputs, closes the reset switches and adds the half step. With run low it also opens the output chopper, clamps the stage-2 gates and shorts the stage-2 outputs, and with run high it ties each stage-2 gate to its drain |
| strobe | in | CMOS | 1 lets the next clock edge fire the comparator |
| trim5 to trim0 | in | CMOS | trim code, 100000 is mid-scale |
| cmp_out | out | CMOS | comparator decision |

## Documents

`doc/datasheet.md` is the datasheet, written by `make datasheet` (`scripts/datasheet.py`) from the
values.csv of the three sign-off runs and the records in `runs/`, with its curves as PNG files
beside it. `doc/design_review.rst` keeps the review of the plan and the run that covers each finding.
`doc/design_notes.rst` keeps each design failure met on the way with its cause and fix.
