v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tb2}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=tb1}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=tb0}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=trim2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vssa}
C {nfet.sym} 0 0 0 0 {name=M2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tb2}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vssa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=trim2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {narrow for a small off junction} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=M1 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tb1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 lab=trim1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vssa}
T {narrow for a small off junction} 390 -20 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=M0 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=tb0}
C {devices/lab_pin.sym} 620 30 0 0 {name=l10 lab=vssa}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 lab=trim0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vssa}
T {narrow for a small off junction} 690 -20 0 0 0.2 0.2 {}
