v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vs}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vssa}
C {pfet.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=sample_n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=sample}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {thick-oxide nmos, off in power-down} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=M2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=sample_n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=sample}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vssa}
C {pfet.sym} 400 0 0 0 {name=M3 model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=sample_p}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=sample_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {long pmos, off in power-down} 490 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=M4 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=sample_p}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=sample_n}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vssa}
C {nfet.sym} 800 0 0 0 {name=M5 model=sg13_lv_nmos w=6u l=0.5u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vs}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vin}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=sample_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vssa}
T {long channel, lower threshold near 0.6 V} 890 -20 0 0 0.2 0.2 {}
C {pfet.sym} 800 200 0 0 {name=M6 model=sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 820 230 0 0 {name=l21 lab=vs}
C {devices/lab_pin.sym} 820 170 0 0 {name=l22 lab=vin}
C {devices/lab_pin.sym} 780 200 0 0 {name=l23 lab=sample_n}
C {devices/lab_pin.sym} 820 200 0 0 {name=l24 lab=vdda}
T {carries the path above 0.65 V} 890 180 0 0 0.2 0.2 {}
