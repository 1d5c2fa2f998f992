v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -100 0 0 {name=p1 lab=tb2}
C {devices/iopin.sym} 500 -100 0 0 {name=p2 lab=tb1}
C {devices/iopin.sym} 900 -100 0 0 {name=p3 lab=tb0}
C {devices/ipin.sym} -160 0 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 240 0 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} 640 0 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} -300 200 2 0 {name=p7 lab=vssa}
N -300 200 820 200 {}
N -160 0 -20 0 {}
C {nfet.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 20 0 20 30 {}
N 20 30 20 200 {}
N 20 -30 20 -100 {}
N 20 -100 100 -100 {}
N 240 0 380 0 {}
C {nfet.sym} 400 0 0 0 {name=M1 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 420 0 420 30 {}
N 420 30 420 200 {}
N 420 -30 420 -100 {}
N 420 -100 500 -100 {}
N 640 0 780 0 {}
C {nfet.sym} 800 0 0 0 {name=M0 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 820 0 820 30 {}
N 820 30 820 200 {}
N 820 -30 820 -100 {}
N 820 -100 900 -100 {}
T {all three narrow, for a small off junction on the trim plates} -160 230 0 0 0.2 0.2 {}
