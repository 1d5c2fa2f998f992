v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 400 -270 2 0 {name=p1 lab=vx}
C {devices/iopin.sym} 1640 -210 0 0 {name=p2 lab=vn}
C {devices/iopin.sym} 1640 100 0 0 {name=p3 lab=vl}
C {devices/iopin.sym} 1640 -520 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -1000 -320 0 0 {name=p5 lab=top_rst}
C {devices/iopin.sym} -1000 -700 2 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -1000 400 2 0 {name=p7 lab=vssa}
N -1000 -700 1520 -700 {}
N -1000 400 1520 400 {}
N -1000 -320 -820 -320 {}
C {pfet.sym} -800 -400 0 0 {name=M1 model=sg13_lv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {long pmos, off in power-down,
1 um for a sharp sampling edge} -770 -490 0 0 0.2 0.2 {}
N -780 -400 -780 -430 {}
C {nfet.sym} -800 -240 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -780 -240 -780 -210 {}
N -780 -430 -780 -700 {}
N -780 -210 -780 400 {}
N -820 -400 -820 -240 {}
N -780 -370 -780 -270 {}
N -780 -320 -520 -320 {}
C {devices/lab_wire.sym} -680 -320 0 0 {name=l1 lab=reset_n}
C {pfet.sym} -500 -400 0 0 {name=M3 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
N -480 -400 -480 -430 {}
C {nfet.sym} -500 -240 0 0 {name=M4 model=sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {thick-oxide nmos, off in power-down,
wide for a sharp sampling edge} -470 -160 0 0 0.2 0.2 {}
N -480 -240 -480 -210 {}
N -480 -430 -480 -700 {}
N -480 -210 -480 400 {}
N -520 -400 -520 -240 {}
N -480 -370 -480 -270 {}
N -480 -320 -220 -320 {}
C {pfet.sym} -200 -400 0 0 {name=M11 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {off in power-down, 0.3 um for leakage} -170 -480 0 0 0.2 0.2 {}
N -180 -400 -180 -430 {}
C {nfet.sym} -200 -240 0 0 {name=M12 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {on in power-down} -170 -160 0 0 0.2 0.2 {}
N -180 -240 -180 -210 {}
N -180 -430 -180 -700 {}
N -180 -210 -180 400 {}
N -220 -400 -220 -240 {}
N -180 -370 -180 -270 {}
N -350 -320 -350 160 {}
N -350 160 1480 160 {}
C {devices/lab_wire.sym} 40 160 0 0 {name=l2 lab=reset}
N -180 -320 200 -320 {}
N 200 -320 200 -600 {}
N 200 -600 950 -600 {}
C {devices/lab_wire.sym} 440 -600 0 0 {name=l3 lab=reset_p}
T {vx and vn resets, complementary and identical so the injection cancels} 620 -680 0 0 0.2 0.2 {}
C {pfet.sym} 600 -440 0 1 {name=M9 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {pulls vx down from the sampling kick when it sits near vdda} 420 -570 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 1 {name=M5 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {minimum length leaks least
2 um settles a full-scale step at ss_cold} 420 70 0 0 0.2 0.2 {}
C {pfet.sym} 1300 -440 0 0 {name=M10 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {copy of the vx pmos} 1310 -570 0 1 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=M6 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {copy of the vx switch, injection cancels} 1310 70 0 1 0.2 0.2 {}
N 620 -440 1280 -440 {}
N 620 0 1280 0 {}
N 950 -600 950 -440 {}
N 910 160 910 0 {}
N 580 -440 480 -440 {}
C {devices/lab_pin.sym} 480 -440 0 0 {name=l4 lab=vdda}
N 580 0 480 0 {}
C {devices/lab_pin.sym} 480 0 0 0 {name=l5 lab=vssa}
N 580 -410 580 -30 {}
N 580 -470 580 -520 {}
N 580 30 580 40 {}
N 1320 -440 1420 -440 {}
C {devices/lab_pin.sym} 1420 -440 0 1 {name=l6 lab=vdda}
N 1320 0 1420 0 {}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l7 lab=vssa}
N 1320 -410 1320 -30 {}
N 1320 -470 1320 -520 {}
N 1320 30 1320 40 {}
C {nfet.sym} 930 -240 0 0 {name=M7 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {equaliser, shorts vx to vn during reset.
the input current flows through vx while
sampling, so vx parts from vn by its drop.
minimum length, leaks when vx nears vssa} 1010 -200 0 0 0.2 0.2 {}
N 910 -240 910 0 {}
N 950 -240 1010 -240 {}
C {devices/lab_pin.sym} 1010 -240 0 1 {name=l8 lab=vssa}
N 400 -270 580 -270 {}
N 580 -270 950 -270 {}
N 1320 -210 950 -210 {}
N 1320 -210 1640 -210 {}
N 580 -520 1640 -520 {}
N 580 40 1440 40 {}
N 1440 -520 1440 40 {}
C {nfet.sym} 1500 160 0 0 {name=M8 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {4 um holds vl within 0.12 V of vssa
when the lsb plates return in cycle 0} 1470 220 0 1 0.2 0.2 {}
N 1520 160 1520 190 {}
N 1520 190 1520 400 {}
N 1520 130 1520 100 {}
N 1520 100 1640 100 {}
