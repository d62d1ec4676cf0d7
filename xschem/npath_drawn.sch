v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -280 0 0 {name=p3 lab=ap}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=an}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=bp}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=bn}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=clk}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=run}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=cal}
C {opin.sym} -400 0 0 0 {name=p10 lab=cks}
C {opin.sym} -400 40 0 0 {name=p11 lab=cksb}
C {opin.sym} -400 80 0 0 {name=p12 lab=cko}
C {opin.sym} -400 120 0 0 {name=p13 lab=ckob}
T {Series resistors R_S} 0 -420 0 0 0.60 0.60 {}
T {Both sides are drawn interdigitated between end dummies.} 0 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 40 -240 3 0 {name=RP1
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 10 -240 0 0 {name=l1 sig_type=std_logic lab=ap}
N 40 -220 40 -200 {}
C {sky130_fd_pr/res_high_po.sym} 140 -240 3 0 {name=RP2
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 70 -240 110 -240 {}
N 140 -220 140 -200 {}
C {sky130_fd_pr/res_high_po.sym} 240 -240 3 0 {name=RP3
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 170 -240 210 -240 {}
N 240 -220 240 -200 {}
C {sky130_fd_pr/res_high_po.sym} 340 -240 3 0 {name=RP4
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 270 -240 310 -240 {}
N 340 -220 340 -200 {}
C {sky130_fd_pr/res_high_po.sym} 440 -240 3 0 {name=RP5
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 370 -240 410 -240 {}
N 440 -220 440 -200 {}
C {sky130_fd_pr/res_high_po.sym} 540 -240 3 0 {name=RP6
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 470 -240 510 -240 {}
N 540 -220 540 -200 {}
C {sky130_fd_pr/res_high_po.sym} 640 -240 3 0 {name=RP7
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 570 -240 610 -240 {}
N 640 -220 640 -200 {}
C {sky130_fd_pr/res_high_po.sym} 740 -240 3 0 {name=RP8
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 670 -240 710 -240 {}
N 740 -220 740 -200 {}
C {sky130_fd_pr/res_high_po.sym} 840 -240 3 0 {name=RP9
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 770 -240 810 -240 {}
N 840 -220 840 -200 {}
C {sky130_fd_pr/res_high_po.sym} 940 -240 3 0 {name=RP10
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 870 -240 910 -240 {}
N 940 -220 940 -200 {}
C {lab_pin.sym} 970 -240 0 1 {name=l2 sig_type=std_logic lab=bp}
N 40 -200 940 -200 {}
C {lab_pin.sym} 940 -200 0 1 {name=l3 sig_type=std_logic lab=vss}
T {L 52 um: 25 kOhm unit, ten in series per side} 1000 -250 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 40 -80 3 0 {name=RN1
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 10 -80 0 0 {name=l4 sig_type=std_logic lab=an}
N 40 -60 40 -40 {}
C {sky130_fd_pr/res_high_po.sym} 140 -80 3 0 {name=RN2
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 70 -80 110 -80 {}
N 140 -60 140 -40 {}
C {sky130_fd_pr/res_high_po.sym} 240 -80 3 0 {name=RN3
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 170 -80 210 -80 {}
N 240 -60 240 -40 {}
C {sky130_fd_pr/res_high_po.sym} 340 -80 3 0 {name=RN4
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 270 -80 310 -80 {}
N 340 -60 340 -40 {}
C {sky130_fd_pr/res_high_po.sym} 440 -80 3 0 {name=RN5
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 370 -80 410 -80 {}
N 440 -60 440 -40 {}
C {sky130_fd_pr/res_high_po.sym} 540 -80 3 0 {name=RN6
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 470 -80 510 -80 {}
N 540 -60 540 -40 {}
C {sky130_fd_pr/res_high_po.sym} 640 -80 3 0 {name=RN7
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 570 -80 610 -80 {}
N 640 -60 640 -40 {}
C {sky130_fd_pr/res_high_po.sym} 740 -80 3 0 {name=RN8
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 670 -80 710 -80 {}
N 740 -60 740 -40 {}
C {sky130_fd_pr/res_high_po.sym} 840 -80 3 0 {name=RN9
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 770 -80 810 -80 {}
N 840 -60 840 -40 {}
C {sky130_fd_pr/res_high_po.sym} 940 -80 3 0 {name=RN10
W=0.69
L=52
model=res_high_po
spiceprefix=X
mult=1}
N 870 -80 910 -80 {}
N 940 -60 940 -40 {}
C {lab_pin.sym} 970 -80 0 1 {name=l5 sig_type=std_logic lab=bn}
N 40 -40 940 -40 {}
C {lab_pin.sym} 940 -40 0 1 {name=l6 sig_type=std_logic lab=vss}
T {L 52 um: 25 kOhm unit, ten in series per side} 1000 -90 0 0 0.20 0.20 {}
T {Path switches and capacitor banks} 0 40 0 0 0.60 0.60 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 160 0 0 {name=MA1
W=5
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
C {lab_pin.sym} 100 130 0 1 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} 60 160 0 0 {name=l8 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 100 190 0 1 {name=l9 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 100 160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 160 0 0 {name=MA2
W=5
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
C {lab_pin.sym} 240 130 0 1 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 200 160 0 0 {name=l12 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 240 190 0 1 {name=l13 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 240 160 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 160 0 0 {name=MA3
W=5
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
C {lab_pin.sym} 380 130 0 1 {name=l15 sig_type=std_logic lab=ap}
C {lab_pin.sym} 340 160 0 0 {name=l16 sig_type=std_logic lab=phi3}
C {lab_pin.sym} 380 190 0 1 {name=l17 sig_type=std_logic lab=ca2}
C {lab_pin.sym} 380 160 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=MA4
W=5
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
C {lab_pin.sym} 520 130 0 1 {name=l19 sig_type=std_logic lab=an}
C {lab_pin.sym} 480 160 0 0 {name=l20 sig_type=std_logic lab=phi3}
C {lab_pin.sym} 520 190 0 1 {name=l21 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 520 160 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MB1
W=5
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
C {lab_pin.sym} 660 130 0 1 {name=l23 sig_type=std_logic lab=ap}
C {lab_pin.sym} 620 160 0 0 {name=l24 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 660 190 0 1 {name=l25 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 660 160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=MB2
W=5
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
C {lab_pin.sym} 800 130 0 1 {name=l27 sig_type=std_logic lab=an}
C {lab_pin.sym} 760 160 0 0 {name=l28 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 800 190 0 1 {name=l29 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 800 160 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 160 0 0 {name=MB3
W=5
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
C {lab_pin.sym} 940 130 0 1 {name=l31 sig_type=std_logic lab=ap}
C {lab_pin.sym} 900 160 0 0 {name=l32 sig_type=std_logic lab=phi4}
C {lab_pin.sym} 940 190 0 1 {name=l33 sig_type=std_logic lab=cb2}
C {lab_pin.sym} 940 160 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 160 0 0 {name=MB4
W=5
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
C {lab_pin.sym} 1080 130 0 1 {name=l35 sig_type=std_logic lab=an}
C {lab_pin.sym} 1040 160 0 0 {name=l36 sig_type=std_logic lab=phi4}
C {lab_pin.sym} 1080 190 0 1 {name=l37 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1080 160 0 1 {name=l38 sig_type=std_logic lab=vss}
T {W 5 um: R_on below 1 kOhm at ss, L minimum for charge injection} 60 230 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 160 0 0 {name=CA model=cap_mim_m3_1 W=25 L=25 MF=32 spiceprefix=X}
T {32 units of 25 x 25 um: 40 pF, drawn
in rows A B B A inside a dummy ring} 1330 150 0 0 0.20 0.20 {}
C {lab_pin.sym} 1300 130 0 0 {name=l39 sig_type=std_logic lab=ca1}
C {lab_pin.sym} 1300 190 0 0 {name=l40 sig_type=std_logic lab=ca2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 160 0 0 {name=CB model=cap_mim_m3_1 W=25 L=25 MF=32 spiceprefix=X}
T {32 units of 25 x 25 um: 40 pF, drawn
in rows A B B A inside a dummy ring} 1630 150 0 0 0.20 0.20 {}
C {lab_pin.sym} 1600 130 0 0 {name=l41 sig_type=std_logic lab=cb1}
C {lab_pin.sym} 1600 190 0 0 {name=l42 sig_type=std_logic lab=cb2}
T {Blanking and phase counter} 0 320 0 0 0.60 0.60 {}
C {sky130_fd_pr/res_high_po.sym} 40 480 3 0 {name=RD
W=0.35
L=76
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 10 480 0 0 {name=l43 sig_type=std_logic lab=clk}
N 40 500 40 520 {}
C {lab_pin.sym} 40 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {L 76 um with CD: RC of 45 ns sets the phase gap} -20 540 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 510 0 0 {name=CD model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
T {18 x 18 um} 150 500 0 0 0.20 0.20 {}
N 70 480 120 480 {}
C {lab_pin.sym} 120 540 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 240 480 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {drive 1: one gate load} 180 500 0 0 0.20 0.20 {}
N 120 480 200 480 {}
C {sky130_stdcells/nand2_1.sym} 420 460 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 440 0 0 {name=l46 sig_type=std_logic lab=clk}
T {low while clk leads ckr} 360 500 0 0 0.20 0.20 {}
N 280 480 360 480 {}
C {sky130_stdcells/nand2_1.sym} 600 480 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 540 500 0 0 {name=l47 sig_type=std_logic lab=run}
C {lab_pin.sym} 660 480 0 1 {name=l48 sig_type=std_logic lab=hold}
T {hold blocks every phase,
six gate loads at drive 1} 540 520 0 0 0.20 0.20 {}
N 480 460 540 460 {}
C {sky130_stdcells/dfrbp_1.sym} 860 420 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 770 400 0 0 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 770 420 0 0 {name=l50 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 770 440 0 0 {name=l51 sig_type=std_logic lab=run}
C {lab_pin.sym} 950 400 0 1 {name=l52 sig_type=std_logic lab=q1}
C {lab_pin.sym} 950 420 0 1 {name=l53 sig_type=std_logic lab=q1b}
T {reset by run, so phi1 comes first} 800 460 0 0 0.20 0.20 {}
C {sky130_stdcells/dfrbp_1.sym} 860 540 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 770 520 0 0 {name=l54 sig_type=std_logic lab=hold}
C {lab_pin.sym} 770 540 0 0 {name=l55 sig_type=std_logic lab=q1}
C {lab_pin.sym} 770 560 0 0 {name=l56 sig_type=std_logic lab=run}
C {lab_pin.sym} 950 520 0 1 {name=l57 sig_type=std_logic lab=q2}
C {lab_pin.sym} 950 540 0 1 {name=l58 sig_type=std_logic lab=q2b}
T {Johnson counter, clocked as hold rises} 800 580 0 0 0.20 0.20 {}
C {sky130_stdcells/nor3_1.sym} 1140 420 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 380 0 0 {name=l59 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1080 420 0 0 {name=l60 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1080 460 0 0 {name=l61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1200 420 0 1 {name=l62 sig_type=std_logic lab=phi1}
T {drive 1 for two 5 um switch gates} 1080 480 0 0 0.20 0.20 {}
C {sky130_stdcells/nor3_1.sym} 1340 420 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 380 0 0 {name=l63 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1280 420 0 0 {name=l64 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1280 460 0 0 {name=l65 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 420 0 1 {name=l66 sig_type=std_logic lab=phi2}
C {sky130_stdcells/nor3_1.sym} 1140 580 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1080 540 0 0 {name=l67 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1080 580 0 0 {name=l68 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 1080 620 0 0 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1200 580 0 1 {name=l70 sig_type=std_logic lab=phi3}
C {sky130_stdcells/nor3_1.sym} 1340 580 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1280 540 0 0 {name=l71 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1280 580 0 0 {name=l72 sig_type=std_logic lab=q2b}
C {lab_pin.sym} 1280 620 0 0 {name=l73 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 580 0 1 {name=l74 sig_type=std_logic lab=phi4}
T {Chopper clock drivers} 0 760 0 0 0.60 0.60 {}
C {sky130_fd_pr/res_high_po.sym} 40 900 3 0 {name=RE
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 10 900 0 0 {name=l75 sig_type=std_logic lab=q2}
N 40 920 40 940 {}
C {lab_pin.sym} 40 940 0 1 {name=l76 sig_type=std_logic lab=vss}
T {L 36 um with CE: RC of 17 ns puts the
chopper edges in the middle of the gap} -20 960 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 930 0 0 {name=CE model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {16 x 16 um} 150 920 0 0 0.20 0.20 {}
N 70 900 120 900 {}
C {lab_pin.sym} 120 960 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 240 900 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 280 900 0 1 {name=l78 sig_type=std_logic lab=q2db}
T {drive 1: gate loads only} 180 920 0 0 0.20 0.20 {}
N 120 900 200 900 {}
C {sky130_stdcells/inv_1.sym} 400 900 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 440 900 0 1 {name=l79 sig_type=std_logic lab=q2d}
N 280 900 360 900 {}
C {sky130_stdcells/a22oi_1.sym} 640 880 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 820 0 0 {name=l80 sig_type=std_logic lab=run}
C {lab_pin.sym} 560 860 0 0 {name=l81 sig_type=std_logic lab=q2d}
C {lab_pin.sym} 560 900 0 0 {name=l82 sig_type=std_logic lab=run}
C {lab_pin.sym} 560 940 0 0 {name=l83 sig_type=std_logic lab=cksb}
C {lab_pin.sym} 720 880 0 1 {name=l84 sig_type=std_logic lab=cks}
T {latch pair: both low while run is low} 580 960 0 0 0.20 0.20 {}
C {sky130_stdcells/nor2_1.sym} 640 1060 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 580 1040 0 0 {name=l85 sig_type=std_logic lab=q2db}
C {lab_pin.sym} 580 1080 0 0 {name=l86 sig_type=std_logic lab=cks}
C {lab_pin.sym} 700 1060 0 1 {name=l87 sig_type=std_logic lab=cksb}
C {sky130_stdcells/a221oi_1.sym} 960 880 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 880 800 0 0 {name=l88 sig_type=std_logic lab=run}
C {lab_pin.sym} 880 840 0 0 {name=l89 sig_type=std_logic lab=q2d}
C {lab_pin.sym} 880 880 0 0 {name=l90 sig_type=std_logic lab=run}
C {lab_pin.sym} 880 920 0 0 {name=l91 sig_type=std_logic lab=ckob}
C {lab_pin.sym} 880 960 0 0 {name=l92 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1040 880 0 1 {name=l93 sig_type=std_logic lab=cko}
T {cal holds the output chopper open} 900 980 0 0 0.20 0.20 {}
C {sky130_stdcells/nor3_1.sym} 960 1080 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 900 1040 0 0 {name=l94 sig_type=std_logic lab=q2db}
C {lab_pin.sym} 900 1080 0 0 {name=l95 sig_type=std_logic lab=cko}
C {lab_pin.sym} 900 1120 0 0 {name=l96 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1020 1080 0 1 {name=l97 sig_type=std_logic lab=ckob}
