v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdda}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vssa}
C {pfet.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_0 lab=pd_n}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_1 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_2 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 lab=vdda}
T {pd inverter, minimum} -40 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1_0 lab=pd_n}
C {devices/lab_pin.sym} -20 200 0 1 {name=l1_1 lab=pd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1_2 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 0 {name=l1_3 lab=vssa}
T {pd inverter, minimum} -40 245 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2_0 lab=pd_b}
C {devices/lab_pin.sym} -20 400 0 1 {name=l2_1 lab=pd_n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l2_2 lab=vdda}
C {devices/lab_pin.sym} 20 400 0 0 {name=l2_3 lab=vdda}
T {buffer for the cut gate} -40 445 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=M4 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l3_0 lab=pd_b}
C {devices/lab_pin.sym} -20 600 0 1 {name=l3_1 lab=pd_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l3_2 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l3_3 lab=vssa}
T {buffer for the cut gate} -40 645 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=M5 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 830 0 0 {name=l4_0 lab=tail_top}
C {devices/lab_pin.sym} -20 800 0 1 {name=l4_1 lab=pd_b}
C {devices/lab_pin.sym} 20 770 0 0 {name=l4_2 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 0 {name=l4_3 lab=vdda}
T {cut, min length, 20 mV at 10 uA} -40 845 0 0 0.2 0.2 {}
C {pfet.sym} 0 1000 0 0 {name=M6 model=sg13_lv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l5_0 lab=tail}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l5_1 lab=vbp}
C {devices/lab_pin.sym} 20 970 0 0 {name=l5_2 lab=tail_top}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l5_3 lab=vdda}
T {tail, 20x bias diode} -40 1045 0 0 0.2 0.2 {}
C {pfet.sym} 360 0 0 0 {name=M7 model=sg13_lv_pmos w=20u l=0.2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 380 30 0 0 {name=l6_0 lab=outn}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6_1 lab=inp}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l6_2 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6_3 lab=tail}
T {4 um2 for offset, weak inversion} 320 45 0 0 0.2 0.2 {}
C {pfet.sym} 360 200 0 0 {name=M8 model=sg13_lv_pmos w=20u l=0.2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {devices/lab_pin.sym} 380 230 0 0 {name=l7_0 lab=outp}
C {devices/lab_pin.sym} 340 200 0 1 {name=l7_1 lab=inn}
C {devices/lab_pin.sym} 380 170 0 0 {name=l7_2 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l7_3 lab=tail}
T {4 um2 for offset, weak inversion} 320 245 0 0 0.2 0.2 {}
C {nfet.sym} 360 400 0 0 {name=M9 model=sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 380 370 0 0 {name=l8_0 lab=outp}
C {devices/lab_pin.sym} 340 400 0 1 {name=l8_1 lab=outp}
C {devices/lab_pin.sym} 380 430 0 0 {name=l8_2 lab=vssa}
C {devices/lab_pin.sym} 380 400 0 0 {name=l8_3 lab=vssa}
T {diode load, long for matching} 320 445 0 0 0.2 0.2 {}
C {nfet.sym} 360 600 0 0 {name=M10 model=sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 380 570 0 0 {name=l9_0 lab=outn}
C {devices/lab_pin.sym} 340 600 0 1 {name=l9_1 lab=outn}
C {devices/lab_pin.sym} 380 630 0 0 {name=l9_2 lab=vssa}
C {devices/lab_pin.sym} 380 600 0 0 {name=l9_3 lab=vssa}
T {diode load, long for matching} 320 645 0 0 0.2 0.2 {}
C {nfet.sym} 360 800 0 0 {name=M11 model=sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 770 0 0 {name=l10_0 lab=outp}
C {devices/lab_pin.sym} 340 800 0 1 {name=l10_1 lab=outn}
C {devices/lab_pin.sym} 380 830 0 0 {name=l10_2 lab=vssa}
C {devices/lab_pin.sym} 380 800 0 0 {name=l10_3 lab=vssa}
T {half the diode, gain 5} 320 845 0 0 0.2 0.2 {}
C {nfet.sym} 360 1000 0 0 {name=M12 model=sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 970 0 0 {name=l11_0 lab=outn}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l11_1 lab=outp}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l11_2 lab=vssa}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l11_3 lab=vssa}
T {half the diode, gain 5} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=lw0_0 lab=outp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=lw0_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 120 1300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=lw1_0 lab=outn}
C {devices/lab_pin.sym} 120 1330 0 0 {name=lw1_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 240 1300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 240 1270 0 0 {name=lw2_0 lab=tail}
C {devices/lab_pin.sym} 240 1330 0 0 {name=lw2_1 lab=vssa}
T {estimated wire loads} 0 1380 0 0 0.2 0.2 {}
