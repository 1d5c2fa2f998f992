v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vx}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vn}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vl}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=top_rst}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vssa}
C {pfet.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=reset_n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=top_rst}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {long pmos, off in power-down} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=reset_n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=top_rst}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vssa}
C {pfet.sym} 400 0 0 0 {name=M3 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=reset}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=reset_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {thick-oxide nmos, off in power-down} 490 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=M4 model=sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=reset}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=reset_n}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vssa}
C {nfet.sym} 800 0 0 0 {name=M5 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vx}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vcm}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=reset}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vssa}
T {minimum length leaks least, 2 um settles vx at ss_cold} 890 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1100 0 0 0 {name=M6 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 lab=vn}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l23 lab=reset}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=vssa}
T {copy of the vx switch, injection cancels} 1190 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=M7 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l25 lab=vx}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l26 lab=vn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l27 lab=reset}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l28 lab=vssa}
T {half width, leaks when vx nears vssa} 1490 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1700 0 0 0 {name=M8 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l29 lab=vl}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l30 lab=vssa}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l31 lab=reset}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l32 lab=vssa}
T {4 um holds vl within 0.12 V of vssa when the lsb plates return} 1790 -20 0 0 0.2 0.2 {}
T {pmos halves of the vx and vn resets} 800 200 0 0 0.2 0.2 {}
C {pfet.sym} 800 400 0 0 {name=M9 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 820 430 0 0 {name=l33 lab=vx}
C {devices/lab_pin.sym} 820 370 0 0 {name=l34 lab=vcm}
C {devices/lab_pin.sym} 780 400 0 0 {name=l35 lab=reset_p}
C {devices/lab_pin.sym} 820 400 0 0 {name=l36 lab=vdda}
T {pulls vx down from the sampling kick when it sits near vdda} 890 380 0 0 0.2 0.2 {}
C {pfet.sym} 1100 400 0 0 {name=M10 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l37 lab=vn}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l38 lab=vcm}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l39 lab=reset_p}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l40 lab=vdda}
T {copy of the vx pmos} 1190 380 0 0 0.2 0.2 {}
C {pfet.sym} 1400 400 0 0 {name=M11 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l41 lab=reset_p}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l43 lab=reset}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l44 lab=vdda}
T {off in power-down, 0.3 um for leakage} 1490 380 0 0 0.2 0.2 {}
C {nfet.sym} 1400 600 0 0 {name=M12 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l45 lab=reset_p}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l47 lab=reset}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l48 lab=vssa}
T {on in power-down} 1490 580 0 0 0.2 0.2 {}
