v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 2 0 {name=p1 lab=vin}
C {devices/iopin.sym} 400 0 0 0 {name=p2 lab=vs}
C {devices/ipin.sym} -900 -280 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -900 -500 2 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -900 360 2 0 {name=p5 lab=vssa}
N -900 -500 -380 -500 {}
N -900 360 -380 360 {}
N -900 -280 -720 -280 {}
C {pfet.sym} -700 -360 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -680 -360 -680 -390 {}
N -680 -390 -680 -500 {}
C {nfet.sym} -700 -200 0 0 {name=M2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {thick oxide,
off in power-down} -670 -150 0 0 0.2 0.2 {}
N -680 -200 -680 -170 {}
N -680 -170 -680 360 {}
N -680 -330 -680 -230 {}
N -720 -360 -720 -200 {}
N -680 -280 -420 -280 {}
C {devices/lab_wire.sym} -560 -280 0 0 {name=l1 lab=sample_n}
C {pfet.sym} -400 -360 0 0 {name=M3 model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {long pmos,
off in power-down} -370 -480 0 0 0.2 0.2 {}
N -380 -360 -380 -390 {}
N -380 -390 -380 -500 {}
C {nfet.sym} -400 -200 0 0 {name=M4 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -380 -200 -380 -170 {}
N -380 -170 -380 360 {}
N -380 -330 -380 -230 {}
N -420 -360 -420 -200 {}
N -380 -280 200 -280 {}
C {devices/lab_wire.sym} -100 -280 0 0 {name=l2 lab=sample_p}
N 200 -280 200 -180 {}
N -470 -280 -470 260 {}
N -470 260 200 260 {}
N 200 260 200 180 {}
C {nfet.sym} 200 -160 1 0 {name=M5 model=sg13_lv_nmos w=60u l=0.5u ng=12 m=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u}
T {long channel, lower threshold near 0.6 V,
wide so that 1 kohm of source dominates
the path at every vin} 230 -280 0 0 0.2 0.2 {}
C {pfet.sym} 200 160 3 0 {name=M6 model=sg13_lv_pmos w=60u l=0.2u ng=12 m=1 as=20.4p ad=20.4p ps=120.68u pd=120.68u}
T {carries the path above 0.65 V,
0.2 um for a lower threshold than 0.13 um} 230 200 0 0 0.2 0.2 {}
N 0 0 120 0 {}
N 120 -140 120 140 {}
N 120 -140 170 -140 {}
N 120 140 170 140 {}
N 230 -140 280 -140 {}
N 280 -140 280 140 {}
N 230 140 280 140 {}
N 280 0 400 0 {}
N 200 -140 200 -40 {}
C {devices/lab_pin.sym} 200 -40 0 0 {name=l3 lab=vssa}
N 200 140 200 40 {}
C {devices/lab_pin.sym} 200 40 0 0 {name=l4 lab=vdda}
