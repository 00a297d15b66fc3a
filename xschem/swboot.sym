v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist swboot"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
P 4 5 -40 -90 40 -90 40 90 -40 90 -40 -90 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=in dir=inout}
B 5 57.5 -72.5 62.5 -67.5 {name=b0 dir=inout}
B 5 57.5 -52.5 62.5 -47.5 {name=b1 dir=inout}
B 5 57.5 -32.5 62.5 -27.5 {name=b2 dir=inout}
B 5 57.5 -12.5 62.5 -7.5 {name=b3 dir=inout}
B 5 57.5 7.5 62.5 12.5 {name=b4 dir=inout}
B 5 57.5 27.5 62.5 32.5 {name=b5 dir=inout}
B 5 57.5 47.5 62.5 52.5 {name=b6 dir=inout}
B 5 57.5 67.5 62.5 72.5 {name=b7 dir=inout}
B 5 -62.5 -52.5 -57.5 -47.5 {name=ck dir=in}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ckb dir=in}
B 5 -22.5 -112.5 -17.5 -107.5 {name=vdd dir=inout}
B 5 -22.5 107.5 -17.5 112.5 {name=vss dir=inout}
L 4 -60 -70 -40 -70 {}
T {in} -36 -76 0 0 0.15 0.15 {}
L 4 40 -70 60 -70 {}
T {b0} 36 -76 0 1 0.15 0.15 {}
L 4 40 -50 60 -50 {}
T {b1} 36 -56 0 1 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {b2} 36 -36 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {b3} 36 -16 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {b4} 36 4 0 1 0.15 0.15 {}
L 4 40 30 60 30 {}
T {b5} 36 24 0 1 0.15 0.15 {}
L 4 40 50 60 50 {}
T {b6} 36 44 0 1 0.15 0.15 {}
L 4 40 70 60 70 {}
T {b7} 36 64 0 1 0.15 0.15 {}
L 4 -60 -50 -40 -50 {}
T {ck} -36 -56 0 0 0.15 0.15 {}
L 4 -60 -30 -40 -30 {}
T {ckb} -36 -36 0 0 0.15 0.15 {}
L 4 -20 -110 -20 -90 {}
T {vdd} -24 -86 0 0 0.15 0.15 {}
L 4 -20 90 -20 110 {}
T {vss} -24 74 0 0 0.15 0.15 {}
T {@name} -40 -126 0 0 0.2 0.2 {}
T {swboot} -40 114 0 0 0.2 0.2 {}
