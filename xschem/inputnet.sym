v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -54 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vdd dir=inout}
L 7 130 -100 150 -100 {}
T {vdd} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vss dir=inout}
L 7 130 -80 150 -80 {}
T {vss} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=inp dir=inout}
L 7 130 -60 150 -60 {}
T {inp} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=inn dir=inout}
L 7 130 -40 150 -40 {}
T {inn} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=chp dir=inout}
L 7 130 -20 150 -20 {}
T {chp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=chn dir=inout}
L 7 130 0 150 0 {}
T {chn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=fbp dir=inout}
L 7 130 20 150 20 {}
T {fbp} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=fbn dir=inout}
L 7 130 40 150 40 {}
T {fbn} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=gp dir=inout}
L 7 130 60 150 60 {}
T {gp} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=gn dir=inout}
L 7 130 80 150 80 {}
T {gn} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=vcm dir=inout}
L 7 130 100 150 100 {}
T {vcm} 125 96 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=cal dir=in}
L 4 -150 -100 -130 -100 {}
T {cal} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=calb dir=in}
L 4 -150 -80 -130 -80 {}
T {calb} -125 -84 0 0 0.2 0.2 {}
