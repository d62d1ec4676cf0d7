v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=ip}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=in}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=op}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=ck}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=ckb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=3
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ip}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=op}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W 3 um: R_on 1.64 kOhm at vocm at ss_1v62_0c, where 2.5 um read 2.02 kOhm, for 20 % more injected charge. L min: low injection} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M2
W=3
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
C {lab_pin.sym} 470 -30 0 1 {name=l5 lab=in}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 470 30 0 1 {name=l7 lab=on}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=vss}
T {W 3 um: R_on 1.64 kOhm at vocm at ss_1v62_0c, where 2.5 um read 2.02 kOhm, for 20 % more injected charge. L min: low injection} 510 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3
W=3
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
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=ip}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=on}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {W 3 um: R_on 1.64 kOhm at vocm at ss_1v62_0c, where 2.5 um read 2.02 kOhm, for 20 % more injected charge. L min: low injection} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=M4
W=3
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
C {lab_pin.sym} 1370 -30 0 1 {name=l13 lab=in}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1370 30 0 1 {name=l15 lab=op}
C {lab_pin.sym} 1370 0 0 1 {name=l16 lab=vss}
T {W 3 um: R_on 1.64 kOhm at vocm at ss_1v62_0c, where 2.5 um read 2.02 kOhm, for 20 % more injected charge. L min: low injection} 1410 40 0 0 0.2 0.2 {}
