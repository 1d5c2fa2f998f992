v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 100 -100 0 0 {name=p1 lab=tb2}
C {devices/iopin.sym} 420 -100 0 0 {name=p2 lab=tb1}
C {devices/iopin.sym} 740 -100 0 0 {name=p3 lab=tb0}
C {devices/ipin.sym} -160 0 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} 160 0 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} 480 0 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} -300 200 2 0 {name=p7 lab=vssa}
N -300 200 660 200 {}
N -160 0 -20 0 {}
C {nfet.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 20 0 20 30 {}
N 20 30 20 200 {}
N 20 -30 20 -100 {}
N 20 -100 100 -100 {}
N 160 0 300 0 {}
C {nfet.sym} 320 0 0 0 {name=M1 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 340 0 340 30 {}
N 340 30 340 200 {}
N 340 -30 340 -100 {}
N 340 -100 420 -100 {}
N 480 0 620 0 {}
C {nfet.sym} 640 0 0 0 {name=M0 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 660 0 660 30 {}
N 660 30 660 200 {}
N 660 -30 660 -100 {}
N 660 -100 740 -100 {}
T {all three narrow, for a small off junction on the trim plates} -160 230 0 0 0.2 0.2 {}
