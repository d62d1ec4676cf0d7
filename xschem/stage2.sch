v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Miller second stage} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=gp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=gn}
C {opin.sym} -400 -240 0 0 {name=p5 lab=op}
C {opin.sym} -400 -200 0 0 {name=p6 lab=on}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=vocm}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=vrep}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=cal}
C {ipin.sym} -400 0 0 0 {name=p11 lab=calb}
C {ipin.sym} -400 40 0 0 {name=p12 lab=lead}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB
W=4
L=4
nf=2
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {LVT, 2 fingers of 2/4: ib diode, 1 uA} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN1
W=18
L=4
nf=3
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
C {lab_pin.sym} 470 -30 0 1 {name=l5 lab=op}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 470 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=vss}
T {3 fingers of the 6/4 replica: 3 uA, L 4 um for A2} 490 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2
W=18
L=4
nf=3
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
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=on}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {3 fingers of the 6/4 replica: 3 uA, L 4 um for A2} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=MP3
W=12
L=4
nf=6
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
C {lab_pin.sym} 1370 30 0 1 {name=l13 lab=op}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=vcmfb}
C {lab_pin.sym} 1370 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=vdd}
T {LVT, 6 fingers of 2/4: load 3 uA, L 4 um for A2} 1390 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP4
W=12
L=4
nf=6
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
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=on}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=vcmfb}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vdd}
T {LVT, 6 fingers of 2/4: load 3 uA, L 4 um for A2} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 0 0 0 {name=MP7
W=2
L=4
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
C {lab_pin.sym} 2270 30 0 1 {name=l21 lab=vcmfb}
C {lab_pin.sym} 2230 0 0 0 {name=l22 lab=vcmfb}
C {lab_pin.sym} 2270 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2270 0 0 1 {name=l24 lab=vdd}
T {LVT, 1 unit: load mirror diode, 0.5 uA} 2290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPT1
W=2
L=4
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
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=tail1}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {LVT, 1 unit: CMFB tail 0.5 uA} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 300 0 0 {name=MPT2
W=2
L=4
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
C {lab_pin.sym} 470 330 0 1 {name=l29 lab=tail2}
C {lab_pin.sym} 430 300 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 470 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 470 300 0 1 {name=l32 lab=vdd}
T {LVT, 1 unit: CMFB tail 0.5 uA} 490 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MPA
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
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=sense}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=op}
C {lab_pin.sym} 920 270 0 1 {name=l35 lab=tail1}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=tail1}
T {LVT, W/L 4: weak inversion at 0.6 V under 1.62 V} 940 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 300 0 0 {name=MPR1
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
C {lab_pin.sym} 1370 330 0 1 {name=l37 lab=ref}
C {lab_pin.sym} 1330 300 0 0 {name=l38 lab=vocm}
C {lab_pin.sym} 1370 270 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 1370 300 0 1 {name=l40 lab=tail1}
T {LVT, W/L 4: matches the sensing device} 1390 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MPC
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
C {lab_pin.sym} 1820 330 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=on}
C {lab_pin.sym} 1820 270 0 1 {name=l43 lab=tail2}
C {lab_pin.sym} 1820 300 0 1 {name=l44 lab=tail2}
T {LVT, W/L 4: weak inversion at 0.6 V under 1.62 V} 1840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 300 0 0 {name=MPR2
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
C {lab_pin.sym} 2270 330 0 1 {name=l45 lab=ref}
C {lab_pin.sym} 2230 300 0 0 {name=l46 lab=vocm}
C {lab_pin.sym} 2270 270 0 1 {name=l47 lab=tail2}
C {lab_pin.sym} 2270 300 0 1 {name=l48 lab=tail2}
T {LVT, W/L 4: matches the sensing device} 2290 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN5
W=2
L=4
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
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=sense}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=sense}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {W/L 0.5: sense diode, 0.5 uA} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 600 0 0 {name=MN8
W=2
L=4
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
C {lab_pin.sym} 470 570 0 1 {name=l53 lab=ref}
C {lab_pin.sym} 430 600 0 0 {name=l54 lab=ref}
C {lab_pin.sym} 470 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l56 lab=vss}
T {W/L 0.5: equal drain voltage for the reference side} 490 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MN6
W=2
L=4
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
C {lab_pin.sym} 920 570 0 1 {name=l57 lab=vcmfb}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 920 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l60 lab=vss}
T {W/L 0.5: 1:1 into the load mirror} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 600 0 0 {name=MNS1
W=1
L=0.5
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
C {lab_pin.sym} 1370 570 0 1 {name=l61 lab=gp}
C {lab_pin.sym} 1330 600 0 0 {name=l62 lab=cal}
C {lab_pin.sym} 1370 630 0 1 {name=l63 lab=vrep}
C {lab_pin.sym} 1370 600 0 1 {name=l64 lab=vss}
T {R_on below 50 kOhm at ss, L 0.5 um: low leakage} 1390 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNS2
W=1
L=0.5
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
C {lab_pin.sym} 1820 570 0 1 {name=l65 lab=gn}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=cal}
C {lab_pin.sym} 1820 630 0 1 {name=l67 lab=vrep}
C {lab_pin.sym} 1820 600 0 1 {name=l68 lab=vss}
T {R_on below 50 kOhm at ss, L 0.5 um: low leakage} 1840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=MND1
W=0.5
L=0.5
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
C {lab_pin.sym} 2270 570 0 1 {name=l69 lab=gp}
C {lab_pin.sym} 2230 600 0 0 {name=l70 lab=calb}
C {lab_pin.sym} 2270 630 0 1 {name=l71 lab=gp}
C {lab_pin.sym} 2270 600 0 1 {name=l72 lab=vss}
T {half the clamp: cancels its channel charge} 2290 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MND2
W=0.5
L=0.5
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
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=gn}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=calb}
C {lab_pin.sym} 20 930 0 1 {name=l75 lab=gn}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {half the clamp: cancels its channel charge} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 900 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=25 MF=20 spiceprefix=X}
C {lab_pin.sym} 450 870 0 1 {name=l77 lab=gp}
C {lab_pin.sym} 450 930 0 1 {name=l78 lab=op}
T {Cm 30 pF, bottom plate on the output} 490 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=25 MF=20 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l79 lab=gn}
C {lab_pin.sym} 900 930 0 1 {name=l80 lab=on}
T {Cm 30 pF, bottom plate on the output} 940 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 900 0 0 {name=MNSO
W=2
L=0.15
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
C {lab_pin.sym} 470 870 0 1 {name=lso1 lab=op}
C {lab_pin.sym} 430 900 0 0 {name=lso2 lab=cal}
C {lab_pin.sym} 470 930 0 1 {name=lso3 lab=on}
C {lab_pin.sym} 470 900 0 1 {name=lso4 lab=vss}
T {W 2 um: shorts the outputs while cal is high, so Cfb holds no stage-2 offset} 490 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 900 0 0 {name=CO model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} 1350 870 0 1 {name=l90 lab=op}
C {lab_pin.sym} 1350 930 0 1 {name=l91 lab=on}
T {5 pF across the outputs: takes the feedback chopper's Cfb charge at each edge, a third of the spike} 1390 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MNT1
W=0.5
L=0.5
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
C {lab_pin.sym} 1820 870 0 1 {name=lt1d lab=op}
C {lab_pin.sym} 1780 900 0 0 {name=lt1g lab=lead}
C {lab_pin.sym} 1820 930 0 1 {name=lt1s lab=gp}
C {lab_pin.sym} 1820 900 0 1 {name=lt1b lab=vss}
T {W/L 0.5/0.5 as the clamp dummies: ties gate to drain while run leads cal and carries no DC current} 1840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 900 0 0 {name=MNT2
W=0.5
L=0.5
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
C {lab_pin.sym} 2270 870 0 1 {name=lt2d lab=on}
C {lab_pin.sym} 2230 900 0 0 {name=lt2g lab=lead}
C {lab_pin.sym} 2270 930 0 1 {name=lt2s lab=gn}
C {lab_pin.sym} 2270 900 0 1 {name=lt2b lab=vss}
T {W/L 0.5/0.5 as the clamp dummies: ties gate to drain while run leads cal and carries no DC current} 2290 940 0 0 0.15 0.15 {}
