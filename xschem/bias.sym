v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -102 0 0 0.2 0.2 {}
P 4 5 130 -90 -130 -90 -130 90 130 90 130 -90 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vdd dir=inout}
L 7 130 -80 150 -80 {}
T {vdd} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vss dir=inout}
L 7 130 -60 150 -60 {}
T {vss} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ibias dir=inout}
L 7 130 -40 150 -40 {}
T {ibias} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=ib_ota dir=inout}
L 7 130 -20 150 -20 {}
T {ib_ota} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=ib_dac dir=inout}
L 7 130 0 150 0 {}
T {ib_dac} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ib_st2 dir=inout}
L 7 130 20 150 20 {}
T {ib_st2} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vcm dir=out}
L 4 130 40 150 40 {}
T {vcm} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=vrep dir=out}
L 4 130 60 150 60 {}
T {vrep} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=vocm dir=out}
L 4 130 80 150 80 {}
T {vocm} 125 76 0 1 0.2 0.2 {}
