v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -40.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -112 0 0 0.2 0.2 {}
P 4 5 130 -100 -130 -100 -130 100 130 100 130 -100 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vdd dir=inout}
L 7 130 -90 150 -90 {}
T {vdd} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vss dir=inout}
L 7 130 -70 150 -70 {}
T {vss} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=ap dir=inout}
L 7 130 -50 150 -50 {}
T {ap} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=an dir=inout}
L 7 130 -30 150 -30 {}
T {an} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=bp dir=inout}
L 7 130 -10 150 -10 {}
T {bp} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=bn dir=inout}
L 7 130 10 150 10 {}
T {bn} 125 6 0 1 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=clk dir=in}
L 4 -150 -90 -130 -90 {}
T {clk} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=run dir=in}
L 4 -150 -70 -130 -70 {}
T {run} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=cal dir=in}
L 4 -150 -50 -130 -50 {}
T {cal} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=cks dir=out}
L 4 130 30 150 30 {}
T {cks} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=cksb dir=out}
L 4 130 50 150 50 {}
T {cksb} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=cko dir=out}
L 4 130 70 150 70 {}
T {cko} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=ckob dir=out}
L 4 130 90 150 90 {}
T {ckob} 125 86 0 1 0.2 0.2 {}
