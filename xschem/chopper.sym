v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -49.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -62 0 0 0.2 0.2 {}
P 4 5 130 -50 -130 -50 -130 50 130 50 130 -50 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ip dir=inout}
L 7 130 -40 150 -40 {}
T {ip} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=in dir=inout}
L 7 130 -20 150 -20 {}
T {in} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=op dir=inout}
L 7 130 0 150 0 {}
T {op} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=on dir=inout}
L 7 130 20 150 20 {}
T {on} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=ck dir=in}
L 4 -150 -40 -130 -40 {}
T {ck} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=ckb dir=in}
L 4 -150 -20 -130 -20 {}
T {ckb} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
L 7 130 40 150 40 {}
T {vss} 125 36 0 1 0.2 0.2 {}
