v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCKP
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {clock inverter, drives five gates} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=MCKN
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
C {lab_pin.sym} 470 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 470 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=vss}
T {clock inverter, drives five gates} 490 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MT
W=0.42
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
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 920 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vdd}
T {LVT, W/L 0.2: slow tail lets the pair integrate 1 mV} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=MI1
W=4
L=0.5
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
C {lab_pin.sym} 1370 30 0 1 {name=l13 lab=p1}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 1370 -30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=tail}
T {LVT, W.L 2 um2: 1 mV at every corner, small kickback} 1390 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MI2
W=4
L=0.5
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
C {lab_pin.sym} 1820 30 0 1 {name=l17 lab=p2}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 1820 -30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=tail}
T {LVT, W.L 2 um2: 1 mV at every corner, small kickback} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 0 0 0 {name=MLP1
W=1
L=0.35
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
C {lab_pin.sym} 2270 30 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 2230 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 2270 -30 0 1 {name=l23 lab=p1}
C {lab_pin.sym} 2270 0 0 1 {name=l24 lab=vdd}
T {LVT, minimum: latch load} 2290 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MLP2
W=1
L=0.35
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
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=xp}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=p2}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {LVT, minimum: latch load} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=MLN1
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 270 0 1 {name=l29 lab=xn}
C {lab_pin.sym} 430 300 0 0 {name=l30 lab=xp}
C {lab_pin.sym} 470 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l32 lab=vss}
T {W 1 um: regeneration} 490 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MLN2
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 880 300 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 920 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vss}
T {W 1 um: regeneration} 940 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 300 0 0 {name=MR1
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
C {lab_pin.sym} 1370 270 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 1330 300 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} 1370 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1370 300 0 1 {name=l40 lab=vss}
T {minimum: reset switch} 1390 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MR2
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
C {lab_pin.sym} 1820 270 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 1780 300 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1820 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l44 lab=vss}
T {minimum: reset switch} 1840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=MR3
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
C {lab_pin.sym} 2270 270 0 1 {name=l45 lab=p1}
C {lab_pin.sym} 2230 300 0 0 {name=l46 lab=clkb}
C {lab_pin.sym} 2270 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2270 300 0 1 {name=l48 lab=vss}
T {minimum: reset clears memory} 2290 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR4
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
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=p2}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {minimum: reset clears memory} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=CXP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 570 0 1 {name=l53 lab=xp}
C {lab_pin.sym} 450 630 0 1 {name=l54 lab=vss}
T {50 fF: slows regeneration so the simulator tracks 1 mV} 490 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CXN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l55 lab=xn}
C {lab_pin.sym} 900 630 0 1 {name=l56 lab=vss}
T {50 fF: slows regeneration so the simulator tracks 1 mV} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MSP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1370 630 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 1330 600 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 1370 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1370 600 0 1 {name=l60 lab=vdd}
T {W 2 um: threshold above the common rise} 1390 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MSN
W=0.42
L=0.3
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
C {lab_pin.sym} 1820 570 0 1 {name=l61 lab=sb}
C {lab_pin.sym} 1780 600 0 0 {name=l62 lab=xp}
C {lab_pin.sym} 1820 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l64 lab=vss}
T {weak pull-down: threshold about 0.9 V} 1840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 600 0 0 {name=MRP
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2270 630 0 1 {name=l65 lab=rb}
C {lab_pin.sym} 2230 600 0 0 {name=l66 lab=xn}
C {lab_pin.sym} 2270 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2270 600 0 1 {name=l68 lab=vdd}
T {W 2 um: threshold above the common rise} 2290 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MRN
W=0.42
L=0.3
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
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=rb}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=xn}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
T {weak pull-down: threshold about 0.9 V} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 900 0 0 {name=MQP1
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
C {lab_pin.sym} 470 930 0 1 {name=l73 lab=q}
C {lab_pin.sym} 430 900 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 470 870 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 470 900 0 1 {name=l76 lab=vdd}
T {minimum: latch NAND} 490 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MQP2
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
C {lab_pin.sym} 920 930 0 1 {name=l77 lab=q}
C {lab_pin.sym} 880 900 0 0 {name=l78 lab=qb}
C {lab_pin.sym} 920 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 900 0 1 {name=l80 lab=vdd}
T {minimum: latch NAND} 940 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 900 0 0 {name=MQN1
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
C {lab_pin.sym} 1370 870 0 1 {name=l81 lab=q}
C {lab_pin.sym} 1330 900 0 0 {name=l82 lab=sb}
C {lab_pin.sym} 1370 930 0 1 {name=l83 lab=qs}
C {lab_pin.sym} 1370 900 0 1 {name=l84 lab=vss}
T {minimum: latch NAND} 1390 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MQN2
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
C {lab_pin.sym} 1820 870 0 1 {name=l85 lab=qs}
C {lab_pin.sym} 1780 900 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1820 930 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l88 lab=vss}
T {minimum: latch NAND} 1840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 900 0 0 {name=MBP1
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
C {lab_pin.sym} 2270 930 0 1 {name=l89 lab=qb}
C {lab_pin.sym} 2230 900 0 0 {name=l90 lab=rb}
C {lab_pin.sym} 2270 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2270 900 0 1 {name=l92 lab=vdd}
T {minimum: latch NAND} 2290 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MBP2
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
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=qb}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=q}
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=vdd}
T {minimum: latch NAND} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1200 0 0 {name=MBN1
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
C {lab_pin.sym} 470 1170 0 1 {name=l97 lab=qb}
C {lab_pin.sym} 430 1200 0 0 {name=l98 lab=rb}
C {lab_pin.sym} 470 1230 0 1 {name=l99 lab=bs}
C {lab_pin.sym} 470 1200 0 1 {name=l100 lab=vss}
T {minimum: latch NAND} 490 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MBN2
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
C {lab_pin.sym} 920 1170 0 1 {name=l101 lab=bs}
C {lab_pin.sym} 880 1200 0 0 {name=l102 lab=q}
C {lab_pin.sym} 920 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l104 lab=vss}
T {minimum: latch NAND} 940 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 1200 0 0 {name=MOP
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
C {lab_pin.sym} 1370 1230 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1330 1200 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1370 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1370 1200 0 1 {name=l108 lab=vdd}
T {output inverter: isolates the latch} 1390 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MON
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
C {lab_pin.sym} 1820 1170 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1780 1200 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 1820 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l112 lab=vss}
T {output inverter: isolates the latch} 1840 1240 0 0 0.15 0.15 {}
