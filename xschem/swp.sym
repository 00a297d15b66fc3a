v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist swp"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
P 4 5 -40 -20 40 -20 40 20 -40 20 -40 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=gb dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
L 4 -60 0 -40 0 {}
T {a} -36 -6 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
T {b} 36 -6 0 1 0.15 0.15 {}
L 4 -20 20 -20 40 {}
T {gb} -24 4 0 0 0.15 0.15 {}
L 4 -20 -40 -20 -20 {}
T {vdd} -24 -16 0 0 0.15 0.15 {}
T {@name} -40 -56 0 0 0.2 0.2 {}
T {swp} -40 44 0 0 0.2 0.2 {}
