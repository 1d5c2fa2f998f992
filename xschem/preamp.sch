v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -960 -560 2 0 {name=p1 lab=vdda}
N -960 -560 800 -560 {}
C {devices/iopin.sym} -960 400 2 0 {name=p2 lab=vssa}
N -960 400 800 400 {}
C {pfet.sym} -820 -460 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -800 -460 -800 -490 {}
C {nfet.sym} -820 -300 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {pd inverter, minimum} -880 -250 0 0 0.2 0.2 {}
N -800 -300 -800 -270 {}
C {pfet.sym} -620 -460 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -600 -460 -600 -490 {}
C {nfet.sym} -620 -300 0 0 {name=M4 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {buffer for the cut gate} -680 -250 0 0 0.2 0.2 {}
N -600 -300 -600 -270 {}
N -800 -490 -800 -560 {}
N -600 -490 -600 -560 {}
N -800 -270 -800 400 {}
N -600 -270 -600 400 {}
C {devices/ipin.sym} -960 -380 0 0 {name=p3 lab=pd}
N -960 -380 -840 -380 {}
N -840 -460 -840 -300 {}
N -800 -430 -800 -330 {}
N -800 -380 -640 -380 {}
C {devices/lab_wire.sym} -720 -380 0 0 {name=l4 lab=pd_n}
N -640 -460 -640 -300 {}
N -600 -430 -600 -330 {}
C {pfet.sym} -20 -460 0 0 {name=M5 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {cut, min length, 20 mV at 10 uA} -250 -420 0 0 0.2 0.2 {}
N 0 -460 0 -490 {}
C {pfet.sym} -20 -300 0 0 {name=M6 model=sg13_lv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {tail, 20x bias diode} -200 -260 0 0 0.2 0.2 {}
N 0 -490 0 -560 {}
N -600 -380 -300 -380 {}
N -300 -380 -300 -460 {}
N -300 -460 -40 -460 {}
C {devices/lab_wire.sym} -450 -380 0 0 {name=l5 lab=pd_b}
N 0 -430 0 -330 {}
N 0 -300 120 -300 {}
N 120 -300 120 -560 {}
C {devices/lab_wire.sym} 0 -380 0 1 {name=l6 lab=tail_top}
C {devices/ipin.sym} -460 -300 0 0 {name=p7 lab=vbp}
N -460 -300 -40 -300 {}
C {pfet.sym} -220 -120 0 0 {name=M7 model=sg13_lv_pmos w=20u l=0.2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {4 um2 for offset, weak inversion} -400 -70 0 0 0.2 0.2 {}
N -200 -120 -200 -150 {}
C {pfet.sym} 220 -120 0 1 {name=M8 model=sg13_lv_pmos w=20u l=0.2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N 200 -120 200 -150 {}
N -200 -150 200 -150 {}
N 0 -270 0 -150 {}
C {devices/lab_wire.sym} 100 -150 0 0 {name=l8 lab=tail}
C {devices/ipin.sym} -460 -120 0 0 {name=p9 lab=inp}
N -460 -120 -240 -120 {}
C {devices/ipin.sym} -460 -220 0 0 {name=p10 lab=inn}
N -460 -220 320 -220 {}
N 320 -220 320 -120 {}
N 320 -120 240 -120 {}
C {nfet.sym} -460 200 0 1 {name=M10 model=sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {diode load, long for matching} -560 250 0 0 0.2 0.2 {}
N -480 200 -480 230 {}
C {nfet.sym} -180 200 0 1 {name=M12 model=sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {half the diode, gain 5} -280 250 0 0 0.2 0.2 {}
N -200 200 -200 230 {}
C {nfet.sym} 180 200 0 0 {name=M11 model=sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 200 200 200 230 {}
C {nfet.sym} 460 200 0 0 {name=M9 model=sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 480 200 480 230 {}
N -480 230 -480 400 {}
N -200 230 -200 400 {}
N 200 230 200 400 {}
N 480 230 480 400 {}
N -200 -90 -200 170 {}
N 200 -90 200 170 {}
N -640 60 -200 60 {}
N -480 170 -480 60 {}
N -440 200 -440 60 {}
N 200 60 640 60 {}
N 480 170 480 60 {}
N 440 200 440 60 {}
N -160 200 -160 120 {}
N -160 120 200 120 {}
N 160 200 160 100 {}
N 160 100 -200 100 {}
N -200 0 720 0 {}
C {devices/opin.sym} 720 0 0 0 {name=p11 lab=outn}
N 640 60 720 60 {}
C {devices/opin.sym} 720 60 0 0 {name=p12 lab=outp}
C {sg13g2_pr/cap_cpara.sym} -640 90 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 640 90 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 0 -80 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N -640 120 -640 400 {}
N 640 120 640 400 {}
N 0 -110 0 -150 {}
N 0 -50 0 400 {}
T {estimated wire loads} 560 150 0 0 0.2 0.2 {}
