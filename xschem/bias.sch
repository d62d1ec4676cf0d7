v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias references} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib_ota}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ib_dac}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib_st2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=vcm}
C {opin.sym} -400 -120 0 0 {name=p8 lab=vrep}
C {opin.sym} -400 -80 0 0 {name=p9 lab=vocm}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0
W=8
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W/L 2: weak inversion, sinks hold down to 0.25 V} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MN1
W=8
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
C {lab_pin.sym} 470 -30 0 1 {name=l5 lab=ib_ota}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 470 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=vss}
T {W/L 2: 1 uA, saturated down to 0.25 V} 490 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2
W=8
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
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=ib_dac}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {W/L 2: 1 uA, saturated down to 0.25 V} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MN3
W=8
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
C {lab_pin.sym} 1370 -30 0 1 {name=l13 lab=ib_st2}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1370 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=vss}
T {W/L 2: 1 uA, saturated down to 0.25 V} 1390 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN4
W=4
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
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {W/L 1: 0.5 uA into the PMOS diode} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 0 0 0 {name=MP0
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
C {lab_pin.sym} 2270 30 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 2230 0 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 2270 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2270 0 0 1 {name=l24 lab=vdd}
T {LVT, 1 unit: PMOS diode 0.5 uA} 2290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1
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
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vrep}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {LVT, 2 fingers of 2/4: replica 1 uA} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 300 0 0 {name=MP2
W=6
L=4
nf=3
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
C {lab_pin.sym} 470 330 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 430 300 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 470 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 470 300 0 1 {name=l32 lab=vdd}
T {LVT, 3 fingers of 2/4: 1.5 uA charges 40 pF in 30 us} 490 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 300 0 0 {name=MP3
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
C {lab_pin.sym} 920 330 0 1 {name=l33 lab=vocm}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 920 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vdd}
T {LVT, 1 unit: 0.5 uA} 940 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MR
W=6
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
C {lab_pin.sym} 1370 270 0 1 {name=l37 lab=vrep}
C {lab_pin.sym} 1330 300 0 0 {name=l38 lab=vrep}
C {lab_pin.sym} 1370 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1370 300 0 1 {name=l40 lab=vss}
T {W 6 L 4: one stage-2 input finger at its 1 uA} 1390 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MC1
W=12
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
C {lab_pin.sym} 1820 270 0 1 {name=l41 lab=vcm}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=vcm}
C {lab_pin.sym} 1820 330 0 1 {name=l43 lab=vcmlow}
C {lab_pin.sym} 1820 300 0 1 {name=l44 lab=vss}
T {LVT, W/L 3: two VGS make 1.0 V at tt} 1840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 300 0 0 {name=MC2
W=12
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
C {lab_pin.sym} 2270 270 0 1 {name=l45 lab=vcmlow}
C {lab_pin.sym} 2230 300 0 0 {name=l46 lab=vcmlow}
C {lab_pin.sym} 2270 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2270 300 0 1 {name=l48 lab=vss}
T {LVT, W/L 3: two VGS make 1.0 V at tt} 2290 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MO
W=3.2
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
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=vocm}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=vocm}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {W/L 0.8: 0.6 V at 0.5 uA} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 570 0 1 {name=l53 lab=vrep}
C {lab_pin.sym} 450 630 0 1 {name=l54 lab=vss}
T {about 2 pF: holds vrep against clamp steps} 490 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l55 lab=vcm}
C {lab_pin.sym} 900 630 0 1 {name=l56 lab=vss}
T {about 2 pF: holds vcm against reset steps} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 600 0 0 {name=CO model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 570 0 1 {name=l57 lab=vocm}
C {lab_pin.sym} 1350 630 0 1 {name=l58 lab=vss}
T {about 1 pF: filters vocm} 1390 640 0 0 0.15 0.15 {}
