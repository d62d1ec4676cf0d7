v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ip}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=in}
C {opin.sym} -400 -240 0 0 {name=p5 lab=op}
C {opin.sym} -400 -200 0 0 {name=p6 lab=on}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=vrep}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=fp}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=fn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB
W=2
L=16
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {4 units 2/16: ib diode, 1 uA} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPF1
W=2
L=16
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=fp}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {10 units, L 16 um: low flicker, high ro} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPF2
W=2
L=16
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=fn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {10 units, L 16 um: low flicker, high ro} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPN
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {1 unit: 0.25 uA to the NMOS bias diode} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPC
W=2
L=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vnc}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {2 units: 0.5 uA to the NMOS cascode bias} 1640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPT1
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=cs1}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {1 unit: CMFB tail 0.25 uA} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPT2
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=cs2}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {1 unit: CMFB tail 0.25 uA} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MPV
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=vpc}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=vpc}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdd}
T {LVT, W/L 1/24: cascode bias, fp about 0.35 V below vdd} 2840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPC1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=fp}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=vpc}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=op}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {LVT, W/L 4: cascode headroom at 1.62 V} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MPC2
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=fn}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=vpc}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=on}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
T {LVT, W/L 4: cascode headroom at 1.62 V} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MI1
W=200
L=2
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=fn}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=ip}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vss}
T {W.L 400 um2: flicker at 40 kHz, W/L 100 for weak inversion} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MI2
W=200
L=2
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=fp}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=in}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vss}
T {W.L 400 um2: flicker at 40 kHz, W/L 100 for weak inversion} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MT
W=1
L=8
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vss}
T {16 units 1/8: tail 4 uA} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MNB
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=nb}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=vss}
T {1 unit 1/8: NMOS bias diode} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MNS
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=vpc}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=vss}
T {1 unit: 0.25 uA for the PMOS cascode bias} 2440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MNV1
W=0.42
L=6.67
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 1 {name=lMNV1d lab=vnc}
C {lab_pin.sym} 2780 300 0 0 {name=lMNV1g lab=vnc}
C {lab_pin.sym} 2820 330 0 1 {name=lMNV1s lab=vnc1}
C {lab_pin.sym} 2820 300 0 1 {name=lMNV1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNV2
W=0.42
L=6.67
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 370 0 1 {name=lMNV2d lab=vnc1}
C {lab_pin.sym} 2780 400 0 0 {name=lMNV2g lab=vnc}
C {lab_pin.sym} 2820 430 0 1 {name=lMNV2s lab=vnc2}
C {lab_pin.sym} 2820 400 0 1 {name=lMNV2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 500 0 0 {name=MNV3
W=0.42
L=6.67
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 470 0 1 {name=lMNV3d lab=vnc2}
C {lab_pin.sym} 2780 500 0 0 {name=lMNV3g lab=vnc}
C {lab_pin.sym} 2820 530 0 1 {name=lMNV3s lab=vss}
C {lab_pin.sym} 2820 500 0 1 {name=lMNV3b lab=vss}
T {three in series, W/L 0.42/20 in all at 0.5 uA: sinks at Vds about 0.35 V; L 6.67 each keeps them out of the model bin that fails at ss} 2840 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNC1
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=op}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=vnc}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=sp}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vss}
T {W/L 2: cascode, L 1 um for ro} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNC2
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=on}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=vnc}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=vss}
T {W/L 2: cascode, L 1 um for ro} 440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MSC1
W=0.5
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=cmc}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=vss}
T {2 units LVT 0.5/4: half of the sink under the CMFB, short for a small cmc} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=MSC2
W=0.5
L=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=cmc}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vss}
T {2 units LVT 0.5/4: half of the sink under the CMFB, short for a small cmc} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 600 0 0 {name=MCM
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=cmc}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=cmc}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=vss}
T {LVT, W/L 1/8: CMFB diode, sink ratio 2, cmc pole near 10 MHz} 1640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 600 0 0 {name=MCE
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 1 {name=l85 lab=cmd}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=cmd}
C {lab_pin.sym} 2020 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=vss}
T {matches MCM so both sense drains sit alike} 2040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MCA
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2420 570 0 1 {name=l89 lab=cs1}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=op}
C {lab_pin.sym} 2420 630 0 1 {name=l91 lab=cmd}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=cs1}
T {LVT, W/L 1: senses 0.45 to 0.7 V, drains keep 0.15 V at ff} 2440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=MCB
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=cs1}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=vrep}
C {lab_pin.sym} 2820 630 0 1 {name=l95 lab=cmc}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=cs1}
T {LVT, W/L 1: senses 0.45 to 0.7 V, drains keep 0.15 V at ff} 2840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MCC
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=cs2}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=on}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=cmd}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=cs2}
T {LVT, W/L 1: senses 0.45 to 0.7 V, drains keep 0.15 V at ff} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MCD
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=cs2}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=vrep}
C {lab_pin.sym} 420 930 0 1 {name=l103 lab=cmc}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=cs2}
T {LVT, W/L 1: senses 0.45 to 0.7 V, drains keep 0.15 V at ff} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MPT3
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=cmf}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=vdd}
T {1 unit: 0.25 uA to the fixed sink diode} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=MCF
W=0.5
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=cmf}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=cmf}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=vss}
T {LVT, W/L 1/32: diode of the fixed sink halves} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=MSF1
W=0.5
L=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 1 {name=l113 lab=sp}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=cmf}
C {lab_pin.sym} 1620 930 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=vss}
T {2 units LVT 0.5/16: fixed half of the sink, long for low flicker} 1640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=MSF2
W=0.5
L=16
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=sn}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=cmf}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=vss}
T {2 units LVT 0.5/16: fixed half of the sink, long for low flicker} 2040 940 0 0 0.15 0.15 {}
