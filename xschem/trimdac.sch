v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=b3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=b4}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=b5}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=half}
C {iopin.sym} -400 0 0 0 {name=p11 lab=fp}
C {iopin.sym} -400 40 0 0 {name=p12 lab=fn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD
W=0.5
L=20
nf=1
mult=64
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
T {64 units 0.5/20: ib diode, unit 15.6 nA} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MS0
W=0.5
L=20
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
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=d0}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {1 units 0.5/20: identical units, L 20 um for matching} 440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MS1
W=0.5
L=20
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
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=d1}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {2 units 0.5/20: identical units, L 20 um for matching} 840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MS2
W=0.5
L=20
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
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {4 units 0.5/20: identical units, L 20 um for matching} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MS3
W=0.5
L=20
nf=1
mult=8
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
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=d3}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vdd}
T {8 units 0.5/20: identical units, L 20 um for matching} 1640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS4
W=0.5
L=20
nf=1
mult=16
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
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=d4}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {16 units 0.5/20: identical units, L 20 um for matching} 2040 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MS5
W=0.5
L=20
nf=1
mult=32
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
C {lab_pin.sym} 2420 30 0 1 {name=l27 lab=d5}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=vdd}
T {32 units 0.5/20: identical units, L 20 um for matching} 2440 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MSH
W=0.5
L=20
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
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 2820 30 0 1 {name=l31 lab=dh}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=vdd}
T {1 unit: half step, one unit of differential current} 2840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MA0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=d0}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=b0b}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=fn}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=vdd}
T {W 1 um: steering switch, on when the bit is 1} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MB0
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=d0}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=b0}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=fp}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=vdd}
T {W 1 um: steering switch, on when the bit is 0} 440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MA1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=d1}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=b1b}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=fn}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vdd}
T {W 1 um: steering switch, on when the bit is 1} 840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MB1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=d1}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=b1}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=fp}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vdd}
T {W 1 um: steering switch, on when the bit is 0} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MA2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l49 lab=d2}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=b2b}
C {lab_pin.sym} 1620 330 0 1 {name=l51 lab=fn}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=vdd}
T {W 1 um: steering switch, on when the bit is 1} 1640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MB2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 270 0 1 {name=l53 lab=d2}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 2020 330 0 1 {name=l55 lab=fp}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=vdd}
T {W 1 um: steering switch, on when the bit is 0} 2040 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MA3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 270 0 1 {name=l57 lab=d3}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=b3b}
C {lab_pin.sym} 2420 330 0 1 {name=l59 lab=fn}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=vdd}
T {W 1 um: steering switch, on when the bit is 1} 2440 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MB3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=d3}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=b3}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=fp}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=vdd}
T {W 1 um: steering switch, on when the bit is 0} 2840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MA4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=d4}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=b4b}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=fn}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=vdd}
T {W 1 um: steering switch, on when the bit is 1} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MB4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=d4}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=b4}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=fp}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=vdd}
T {W 1 um: steering switch, on when the bit is 0} 440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MA5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=d5}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=b5b}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=fn}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=vdd}
T {W 1 um: steering switch, on when the bit is 1} 840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MB5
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=d5}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=b5}
C {lab_pin.sym} 1220 630 0 1 {name=l79 lab=fp}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=vdd}
T {W 1 um: steering switch, on when the bit is 0} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MAH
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=dh}
C {lab_pin.sym} 1580 600 0 0 {name=l82 lab=halfb}
C {lab_pin.sym} 1620 630 0 1 {name=l83 lab=fp}
C {lab_pin.sym} 1620 600 0 1 {name=l84 lab=vdd}
T {W 1 um: half unit into fp when half is 1, against the code, so the SAR rounds} 1640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MBH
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 1 {name=l85 lab=dh}
C {lab_pin.sym} 1980 600 0 0 {name=l86 lab=half}
C {lab_pin.sym} 2020 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l88 lab=vdd}
T {W 1 um: half unit dumped to vss when half is 0} 2040 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MIP_b0
W=1
L=0.15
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
C {lab_pin.sym} 2420 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l90 lab=b0}
C {lab_pin.sym} 2420 630 0 1 {name=l91 lab=b0b}
C {lab_pin.sym} 2420 600 0 1 {name=l92 lab=vdd}
T {minimum inverter, static load} 2440 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MIN_b0
W=0.5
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
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=b0b}
C {lab_pin.sym} 2780 600 0 0 {name=l94 lab=b0}
C {lab_pin.sym} 2820 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l96 lab=vss}
T {minimum inverter, static load} 2840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MIP_b1
W=1
L=0.15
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
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=b1}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=b1b}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
T {minimum inverter, static load} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MIN_b1
W=0.5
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
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=b1b}
C {lab_pin.sym} 380 900 0 0 {name=l102 lab=b1}
C {lab_pin.sym} 420 930 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l104 lab=vss}
T {minimum inverter, static load} 440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MIP_b2
W=1
L=0.15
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
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=b2}
C {lab_pin.sym} 820 930 0 1 {name=l107 lab=b2b}
C {lab_pin.sym} 820 900 0 1 {name=l108 lab=vdd}
T {minimum inverter, static load} 840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MIN_b2
W=0.5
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
C {lab_pin.sym} 1220 870 0 1 {name=l109 lab=b2b}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=b2}
C {lab_pin.sym} 1220 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=vss}
T {minimum inverter, static load} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MIP_b3
W=1
L=0.15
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
C {lab_pin.sym} 1620 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l114 lab=b3}
C {lab_pin.sym} 1620 930 0 1 {name=l115 lab=b3b}
C {lab_pin.sym} 1620 900 0 1 {name=l116 lab=vdd}
T {minimum inverter, static load} 1640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MIN_b3
W=0.5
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
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=b3b}
C {lab_pin.sym} 1980 900 0 0 {name=l118 lab=b3}
C {lab_pin.sym} 2020 930 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l120 lab=vss}
T {minimum inverter, static load} 2040 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MIP_b4
W=1
L=0.15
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
C {lab_pin.sym} 2420 870 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l122 lab=b4}
C {lab_pin.sym} 2420 930 0 1 {name=l123 lab=b4b}
C {lab_pin.sym} 2420 900 0 1 {name=l124 lab=vdd}
T {minimum inverter, static load} 2440 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MIN_b4
W=0.5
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
C {lab_pin.sym} 2820 870 0 1 {name=l125 lab=b4b}
C {lab_pin.sym} 2780 900 0 0 {name=l126 lab=b4}
C {lab_pin.sym} 2820 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l128 lab=vss}
T {minimum inverter, static load} 2840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MIP_b5
W=1
L=0.15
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
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=b5}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=b5b}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=vdd}
T {minimum inverter, static load} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MIN_b5
W=0.5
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
C {lab_pin.sym} 420 1170 0 1 {name=l133 lab=b5b}
C {lab_pin.sym} 380 1200 0 0 {name=l134 lab=b5}
C {lab_pin.sym} 420 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l136 lab=vss}
T {minimum inverter, static load} 440 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MIP_half
W=1
L=0.15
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
C {lab_pin.sym} 820 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=half}
C {lab_pin.sym} 820 1230 0 1 {name=l139 lab=halfb}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=vdd}
T {minimum inverter, static load} 840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MIN_half
W=0.5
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
C {lab_pin.sym} 1220 1170 0 1 {name=l141 lab=halfb}
C {lab_pin.sym} 1180 1200 0 0 {name=l142 lab=half}
C {lab_pin.sym} 1220 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l144 lab=vss}
T {minimum inverter, static load} 1240 1240 0 0 0.15 0.15 {}
