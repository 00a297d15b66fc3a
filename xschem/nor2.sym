v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist nor2"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
P 4 5 -40 -30 40 -30 40 30 -40 30 -40 -30 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=a dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=b dir=in}
B 5 57.5 -12.5 62.5 -7.5 {name=y dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
B 5 -22.5 47.5 -17.5 52.5 {name=vss dir=inout}
L 4 -60 -10 -40 -10 {}
T {a} -36 -16 0 0 0.15 0.15 {}
L 4 -60 10 -40 10 {}
T {b} -36 4 0 0 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {y} 36 -16 0 1 0.15 0.15 {}
L 4 -20 -50 -20 -30 {}
T {vdd} -24 -26 0 0 0.15 0.15 {}
L 4 -20 30 -20 50 {}
T {vss} -24 14 0 0 0.15 0.15 {}
T {@name} -40 -66 0 0 0.2 0.2 {}
T {nor2} -40 54 0 0 0.2 0.2 {}
