v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist bias"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 80 -60 80 -60 -20 {}
L 4 -80 0 -60 0 {}
T {ib1} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=ib1 dir=inout}
L 4 -80 20 -60 20 {}
T {ib2} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ib2 dir=inout}
L 4 -80 40 -60 40 {}
T {vicm} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vicm dir=out}
L 4 60 0 80 0 {}
T {vdd} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {@name} -55 -40 0 0 0.2 0.2 {}
T {bias} -55 85 0 0 0.2 0.2 {}
