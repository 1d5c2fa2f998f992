v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 330 80 330 {}
L 4 -80 -10 -80 330 {}
L 4 80 -10 80 330 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vx dir=inout}
L 4 -100 10 -80 10 {}
T {vx} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vl dir=inout}
L 4 -100 30 -80 30 {}
T {vl} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vn dir=inout}
L 4 -100 50 -80 50 {}
T {vn} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=bm3 dir=inout}
L 4 -100 70 -80 70 {}
T {bm3} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=bm2 dir=inout}
L 4 -100 90 -80 90 {}
T {bm2} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=bm1 dir=inout}
L 4 -100 110 -80 110 {}
T {bm1} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=bm0 dir=inout}
L 4 -100 130 -80 130 {}
T {bm0} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=bi dir=inout}
L 4 -100 150 -80 150 {}
T {bi} -75 144 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=bl3 dir=inout}
L 4 -100 170 -80 170 {}
T {bl3} -75 164 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=bl2 dir=inout}
L 4 -100 190 -80 190 {}
T {bl2} -75 184 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=bl1 dir=inout}
L 4 -100 210 -80 210 {}
T {bl1} -75 204 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=bl0 dir=inout}
L 4 -100 230 -80 230 {}
T {bl0} -75 224 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=tb2 dir=inout}
L 4 -100 250 -80 250 {}
T {tb2} -75 244 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=tb1 dir=inout}
L 4 -100 270 -80 270 {}
T {tb1} -75 264 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=tb0 dir=inout}
L 4 -100 290 -80 290 {}
T {tb0} -75 284 0 0 0.15 0.15 {}
B 5 -102.5 307.5 -97.5 312.5 {name=vssa dir=inout}
L 4 -100 310 -80 310 {}
T {vssa} -75 304 0 0 0.15 0.15 {}
T {@symname} -60 340 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
