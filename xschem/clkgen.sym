v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist clkgen"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
P 4 5 -40 -110 40 -110 40 190 -40 190 -40 -110 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=clk dir=in}
B 5 57.5 -92.5 62.5 -87.5 {name=p1 dir=out}
B 5 57.5 -72.5 62.5 -67.5 {name=p1b dir=out}
B 5 57.5 -52.5 62.5 -47.5 {name=p1d dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=p1db dir=out}
B 5 57.5 -12.5 62.5 -7.5 {name=p2 dir=out}
B 5 57.5 7.5 62.5 12.5 {name=p2b dir=out}
B 5 57.5 27.5 62.5 32.5 {name=p2d dir=out}
B 5 57.5 47.5 62.5 52.5 {name=p2db dir=out}
B 5 57.5 67.5 62.5 72.5 {name=l1 dir=out}
B 5 57.5 87.5 62.5 92.5 {name=l2 dir=out}
B 5 57.5 107.5 62.5 112.5 {name=trk1 dir=out}
B 5 57.5 127.5 62.5 132.5 {name=trk1b dir=out}
B 5 57.5 147.5 62.5 152.5 {name=trk2 dir=out}
B 5 57.5 167.5 62.5 172.5 {name=trk2b dir=out}
B 5 -22.5 -132.5 -17.5 -127.5 {name=vdd dir=inout}
B 5 -22.5 207.5 -17.5 212.5 {name=vss dir=inout}
L 4 -60 -90 -40 -90 {}
T {clk} -36 -96 0 0 0.15 0.15 {}
L 4 40 -90 60 -90 {}
T {p1} 36 -96 0 1 0.15 0.15 {}
L 4 40 -70 60 -70 {}
T {p1b} 36 -76 0 1 0.15 0.15 {}
L 4 40 -50 60 -50 {}
T {p1d} 36 -56 0 1 0.15 0.15 {}
L 4 40 -30 60 -30 {}
T {p1db} 36 -36 0 1 0.15 0.15 {}
L 4 40 -10 60 -10 {}
T {p2} 36 -16 0 1 0.15 0.15 {}
L 4 40 10 60 10 {}
T {p2b} 36 4 0 1 0.15 0.15 {}
L 4 40 30 60 30 {}
T {p2d} 36 24 0 1 0.15 0.15 {}
L 4 40 50 60 50 {}
T {p2db} 36 44 0 1 0.15 0.15 {}
L 4 40 70 60 70 {}
T {l1} 36 64 0 1 0.15 0.15 {}
L 4 40 90 60 90 {}
T {l2} 36 84 0 1 0.15 0.15 {}
L 4 40 110 60 110 {}
T {trk1} 36 104 0 1 0.15 0.15 {}
L 4 40 130 60 130 {}
T {trk1b} 36 124 0 1 0.15 0.15 {}
L 4 40 150 60 150 {}
T {trk2} 36 144 0 1 0.15 0.15 {}
L 4 40 170 60 170 {}
T {trk2b} 36 164 0 1 0.15 0.15 {}
L 4 -20 -130 -20 -110 {}
T {vdd} -24 -106 0 0 0.15 0.15 {}
L 4 -20 190 -20 210 {}
T {vss} -24 174 0 0 0.15 0.15 {}
T {@name} -40 -146 0 0 0.2 0.2 {}
T {clkgen} -40 214 0 0 0.2 0.2 {}
