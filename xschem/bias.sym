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
L 4 -80 90 80 90 {}
L 4 -80 -10 -80 90 {}
L 4 80 -10 80 90 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pd dir=in}
L 4 -100 10 -80 10 {}
T {pd} -75 4 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=out}
L 4 80 10 100 10 {}
T {vbp} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vcm dir=out}
L 4 80 30 100 30 {}
T {vcm} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=vdda dir=inout}
L 4 80 50 100 50 {}
T {vdda} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=vssa dir=inout}
L 4 80 70 100 70 {}
T {vssa} 75 64 0 1 0.15 0.15 {}
T {@symname} -60 100 0 0 0.25 0.25 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {pd = 1: vcm at vssa, vbp at vdda} -75 130 0 0 0.15 0.15 {}
