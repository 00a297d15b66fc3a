v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist ladder"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 420 -60 420 -60 -20 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vrefp dir=inout}
T {vrefp} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vrefn dir=inout}
T {vrefn} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vcm dir=inout}
T {vcm} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=t1m7 dir=out}
T {t1m7} 55 54 0 1 0.15 0.15 {}
L 4 60 80 80 80 {}
B 5 77.5 77.5 82.5 82.5 {name=t1m5 dir=out}
T {t1m5} 55 74 0 1 0.15 0.15 {}
L 4 60 100 80 100 {}
B 5 77.5 97.5 82.5 102.5 {name=t1m3 dir=out}
T {t1m3} 55 94 0 1 0.15 0.15 {}
L 4 60 120 80 120 {}
B 5 77.5 117.5 82.5 122.5 {name=t1m1 dir=out}
T {t1m1} 55 114 0 1 0.15 0.15 {}
L 4 60 140 80 140 {}
B 5 77.5 137.5 82.5 142.5 {name=t1p1 dir=out}
T {t1p1} 55 134 0 1 0.15 0.15 {}
L 4 60 160 80 160 {}
B 5 77.5 157.5 82.5 162.5 {name=t1p3 dir=out}
T {t1p3} 55 154 0 1 0.15 0.15 {}
L 4 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=t1p5 dir=out}
T {t1p5} 55 174 0 1 0.15 0.15 {}
L 4 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=t1p7 dir=out}
T {t1p7} 55 194 0 1 0.15 0.15 {}
L 4 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=t2m7 dir=out}
T {t2m7} 55 214 0 1 0.15 0.15 {}
L 4 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=t2m5 dir=out}
T {t2m5} 55 234 0 1 0.15 0.15 {}
L 4 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=t2m3 dir=out}
T {t2m3} 55 254 0 1 0.15 0.15 {}
L 4 60 280 80 280 {}
B 5 77.5 277.5 82.5 282.5 {name=t2m1 dir=out}
T {t2m1} 55 274 0 1 0.15 0.15 {}
L 4 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=t2p1 dir=out}
T {t2p1} 55 294 0 1 0.15 0.15 {}
L 4 60 320 80 320 {}
B 5 77.5 317.5 82.5 322.5 {name=t2p3 dir=out}
T {t2p3} 55 314 0 1 0.15 0.15 {}
L 4 60 340 80 340 {}
B 5 77.5 337.5 82.5 342.5 {name=t2p5 dir=out}
T {t2p5} 55 334 0 1 0.15 0.15 {}
L 4 60 360 80 360 {}
B 5 77.5 357.5 82.5 362.5 {name=t2p7 dir=out}
T {t2p7} 55 354 0 1 0.15 0.15 {}
L 4 60 380 80 380 {}
B 5 77.5 377.5 82.5 382.5 {name=vss dir=inout}
T {vss} 55 374 0 1 0.15 0.15 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
T {ladder} 0 -40 0 0 0.2 0.2 {}
