v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -45 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 80 130 80 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=gp dir=in}
L 4 -150 -50 -130 -50 {}
T {gp} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=gn dir=in}
L 4 -150 -30 -130 -30 {}
T {gn} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=op dir=out}
L 4 130 -10 150 -10 {}
T {op} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=on dir=out}
L 4 130 10 150 10 {}
T {on} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ib dir=inout}
L 7 130 30 150 30 {}
T {ib} 125 26 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vocm dir=in}
L 4 -150 -10 -130 -10 {}
T {vocm} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=vrep dir=in}
L 4 -150 10 -130 10 {}
T {vrep} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=cal dir=in}
L 4 -150 30 -130 30 {}
T {cal} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=calb dir=in}
L 4 -150 50 -130 50 {}
T {calb} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=lead dir=in}
L 4 -150 70 -130 70 {}
T {lead} -125 66 0 0 0.2 0.2 {}
