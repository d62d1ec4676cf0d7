v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=chp}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=chn}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=fbp}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=fbn}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=gp}
C {iopin.sym} -400 0 0 0 {name=p10 lab=gn}
C {iopin.sym} -400 40 0 0 {name=p11 lab=vcm}
C {ipin.sym} -400 80 0 0 {name=p12 lab=cal}
C {ipin.sym} -400 120 0 0 {name=p13 lab=calb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINP model=cap_mim_m3_1 W=10 L=10 MF=101 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=chp}
T {101 units: gain centred between the pins and the 10 kOhm source} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CINN model=cap_mim_m3_1 W=10 L=10 MF=101 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 1 {name=l3 lab=gn}
C {lab_pin.sym} 450 30 0 1 {name=l4 lab=chn}
T {101 units: gain centred between the pins and the 10 kOhm source} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CFBP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 900 30 0 1 {name=l6 lab=fbp}
T {1 unit 206 fF: exact ratio} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=CFBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 -30 0 1 {name=l7 lab=gn}
C {lab_pin.sym} 1350 30 0 1 {name=l8 lab=fbn}
T {1 unit 206 fF: exact ratio} 1410 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPRP1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=prp}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=prp}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=gp}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=prp}
T {L 2 um: tera-ohm pseudo-resistor, low leakage} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MPRP2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2270 -30 0 1 {name=l13 lab=prp}
C {lab_pin.sym} 2230 0 0 0 {name=l14 lab=prp}
C {lab_pin.sym} 2270 30 0 1 {name=l15 lab=vcm}
C {lab_pin.sym} 2270 0 0 1 {name=l16 lab=prp}
T {L 2 um: tera-ohm pseudo-resistor, low leakage} 2310 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRN1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=prn}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=prn}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=gn}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=prn}
T {L 2 um: tera-ohm pseudo-resistor, low leakage} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 200 0 0 {name=MPRN2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 470 170 0 1 {name=l21 lab=prn}
C {lab_pin.sym} 430 200 0 0 {name=l22 lab=prn}
C {lab_pin.sym} 470 230 0 1 {name=l23 lab=vcm}
C {lab_pin.sym} 470 200 0 1 {name=l24 lab=prn}
T {L 2 um: tera-ohm pseudo-resistor, low leakage} 510 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MRPP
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
C {lab_pin.sym} 920 170 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=calb}
C {lab_pin.sym} 920 230 0 1 {name=l27 lab=gp}
C {lab_pin.sym} 920 200 0 1 {name=l28 lab=vdd}
T {W 2 um: 240 kOhm worst at ss, vcm 0.85 V} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=MRNP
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
C {lab_pin.sym} 1370 170 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 1330 200 0 0 {name=l30 lab=cal}
C {lab_pin.sym} 1370 230 0 1 {name=l31 lab=vcm}
C {lab_pin.sym} 1370 200 0 1 {name=l32 lab=vss}
T {W 2 um: carries the low end of vcm} 1410 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MRPN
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
C {lab_pin.sym} 1820 170 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1780 200 0 0 {name=l34 lab=calb}
C {lab_pin.sym} 1820 230 0 1 {name=l35 lab=gn}
C {lab_pin.sym} 1820 200 0 1 {name=l36 lab=vdd}
T {W 2 um: 240 kOhm worst at ss, vcm 0.85 V} 1860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 200 0 0 {name=MRNN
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
C {lab_pin.sym} 2270 170 0 1 {name=l37 lab=gn}
C {lab_pin.sym} 2230 200 0 0 {name=l38 lab=cal}
C {lab_pin.sym} 2270 230 0 1 {name=l39 lab=vcm}
C {lab_pin.sym} 2270 200 0 1 {name=l40 lab=vss}
T {W 2 um: carries the low end of vcm} 2310 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MSH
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
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=inp}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=cal}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=inn}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=vss}
T {W 2 um: R_on < 2 kOhm at CM 0.6 V, ss} 60 440 0 0 0.2 0.2 {}
