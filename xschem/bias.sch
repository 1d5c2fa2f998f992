v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2000 -480 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 1100 -640 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 1100 -320 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -2000 -700 2 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -2000 300 2 0 {name=p5 lab=vssa}
N -2000 -700 840 -700 {}
N -2000 300 960 300 {}
T {pd buffers, minimum size} -1840 -780 0 0 0.3 0.3 {}
T {start-up} -1340 -780 0 0 0.3 0.3 {}
T {beta multiplier} -420 -780 0 0 0.3 0.3 {}
T {vbp} 480 -780 0 0 0.3 0.3 {}
T {vcm driver} 800 -780 0 0 0.3 0.3 {}
N -2000 -480 -1820 -480 {}
C {pfet.sym} -1800 -560 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1780 -560 -1780 -590 {}
N -1780 -590 -1780 -700 {}
C {nfet.sym} -1800 -400 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -1780 -400 -1780 -370 {}
N -1780 -370 -1780 300 {}
N -1780 -530 -1780 -430 {}
N -1820 -560 -1820 -400 {}
N -1780 -480 -1570 -480 {}
C {devices/lab_wire.sym} -1680 -480 0 0 {name=l1 lab=pd_n}
C {pfet.sym} -1550 -560 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1530 -560 -1530 -590 {}
N -1530 -590 -1530 -700 {}
C {nfet.sym} -1550 -400 0 0 {name=M4 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -1530 -400 -1530 -370 {}
N -1530 -370 -1530 300 {}
N -1530 -530 -1530 -430 {}
N -1570 -560 -1570 -400 {}
N -1530 -480 -1440 -480 {}
C {devices/lab_pin.sym} -1440 -480 0 1 {name=l2 lab=pd_b}
C {pfet.sym} -1320 -420 0 0 {name=M26 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum,
l=0.2 for leakage} -1480 -390 0 0 0.2 0.2 {}
N -1300 -420 -1300 -450 {}
N -1300 -450 -1300 -700 {}
N -1380 -420 -1340 -420 {}
C {devices/lab_pin.sym} -1380 -420 0 0 {name=l3 lab=pd_n}
N -1300 -390 -1300 -340 {}
N -1300 -340 -1100 -340 {}
C {pfet.sym} -1120 -560 0 0 {name=M22 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv and long,
under 120 nA} -1290 -600 0 0 0.2 0.2 {}
N -1100 -560 -1100 -590 {}
N -1100 -590 -1100 -700 {}
N -1100 -530 -1100 -450 {}
C {devices/lab_wire.sym} -1100 -490 0 1 {name=l4 lab=su1}
C {pfet.sym} -1120 -420 0 0 {name=M23 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1100 -420 -1060 -420 {}
C {devices/lab_pin.sym} -1060 -420 0 1 {name=l5 lab=vdda}
N -1140 -560 -1140 -420 {}
N -820 -220 -820 -620 {}
N -820 -620 -1160 -620 {}
N -1160 -620 -1160 -490 {}
N -1160 -490 -1140 -490 {}
N -1100 -390 -1100 -130 {}
C {devices/lab_wire.sym} -1100 -170 0 1 {name=l7 lab=su}
C {pfet.sym} -1220 -260 0 1 {name=M29 model=sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {couples su to vdda
at power-up} -1420 -290 0 0 0.2 0.2 {}
N -1200 -260 -1100 -260 {}
N -1240 -290 -1240 -260 {}
N -1240 -260 -1240 -230 {}
N -1240 -230 -1240 -200 {}
C {devices/lab_pin.sym} -1240 -200 0 0 {name=l8 lab=vdda}
C {nfet.sym} -1120 -100 0 0 {name=M24 model=sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {a fifth of the unit,
outdrives the pull-up} -1340 -170 0 0 0.2 0.2 {}
N -1100 -100 -1060 -100 {}
C {devices/lab_pin.sym} -1060 -100 0 1 {name=l9 lab=vssa}
N -1100 -70 -1100 30 {}
C {devices/lab_wire.sym} -1100 -20 0 1 {name=l11 lab=nd}
C {nfet.sym} -1120 60 0 0 {name=M25 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1100 60 -1100 90 {}
N -1100 90 -1100 300 {}
N -1180 60 -1140 60 {}
C {devices/lab_pin.sym} -1180 60 0 0 {name=l12 lab=pd_n}
N -1100 -220 -940 -220 {}
C {pfet.sym} -920 -300 0 0 {name=M27 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum,
l=0.2 for leakage} -1085 -330 0 0 0.2 0.2 {}
N -900 -300 -900 -330 {}
N -900 -330 -900 -700 {}
C {nfet.sym} -920 -140 0 0 {name=M28 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum} -890 -100 0 0 0.2 0.2 {}
N -900 -140 -900 -110 {}
N -900 -110 -900 300 {}
N -900 -270 -900 -170 {}
N -940 -300 -940 -140 {}
N -900 -220 -820 -220 {}
C {devices/lab_wire.sym} -860 -220 0 0 {name=l13 lab=sy}
N -820 -220 -820 -60 {}
C {nfet.sym} -800 -60 0 0 {name=M30 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {holds sy low
at power-up} -770 0 0 0 0.2 0.2 {}
N -780 -90 -780 -60 {}
N -780 -60 -780 -30 {}
N -780 -30 -780 300 {}
C {nfet.sym} -660 -300 0 0 {name=M20 model=sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {injects a few uA} -620 -420 0 0 0.2 0.2 {}
N -1100 -360 -720 -360 {}
N -720 -360 -720 -300 {}
N -720 -300 -680 -300 {}
N -640 -300 -600 -300 {}
C {devices/lab_pin.sym} -600 -300 0 1 {name=l15 lab=vssa}
N -640 -270 -640 -190 {}
C {devices/lab_wire.sym} -640 -230 0 1 {name=l16 lab=ns}
C {nfet.sym} -660 -160 0 0 {name=M21 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -720 -160 -680 -160 {}
C {devices/lab_pin.sym} -720 -160 0 0 {name=l17 lab=pd_n}
N -640 -160 -600 -160 {}
C {devices/lab_pin.sym} -600 -160 0 1 {name=l18 lab=vssa}
N -640 -130 -640 -40 {}
N -640 -40 -440 -40 {}
N -640 -40 -1140 -40 {}
N -1140 -40 -1140 -100 {}
N -640 -330 -640 -480 {}
N -640 -480 -400 -480 {}
N -400 -480 -240 -480 {}
N -240 -480 -100 -480 {}
C {devices/lab_wire.sym} -520 -480 0 0 {name=l20 lab=vpc}
C {sg13g2_pr/cap_cpara.sym} -400 -450 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N -400 -420 -400 -400 {}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l21 lab=vssa}
C {pfet.sym} -260 -560 0 0 {name=M17 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {clamp,
l=0.2 for leakage} -420 -660 0 0 0.2 0.2 {}
N -240 -560 -240 -590 {}
N -240 -590 -240 -700 {}
N -240 -530 -240 -480 {}
N -320 -560 -280 -560 {}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l22 lab=pd_n}
C {pfet.sym} -80 -560 0 1 {name=M11 model=sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -100 -560 -100 -590 {}
N -100 -590 -100 -700 {}
N -100 -530 -100 -480 {}
N -60 -560 100 -560 {}
N -100 -480 20 -480 {}
N 20 -480 20 -560 {}
C {pfet.sym} 120 -560 0 0 {name=M10 model=sg13_lv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {long, keeps the
mirror ratio} 160 -660 0 0 0.2 0.2 {}
N 140 -560 140 -590 {}
N 140 -590 140 -700 {}
N 140 -530 140 -430 {}
C {devices/lab_wire.sym} 140 -480 0 1 {name=l23 lab=p1}
C {nfet.sym} -120 -400 2 1 {name=M13 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -100 -480 -100 -430 {}
N -180 -400 -140 -400 {}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l24 lab=pd_n}
N -100 -400 -60 -400 {}
C {devices/lab_pin.sym} -60 -400 0 1 {name=l25 lab=vssa}
N -100 -370 -100 -200 {}
C {nfet.sym} 160 -400 2 0 {name=M12 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 180 -400 220 -400 {}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l26 lab=pd_n}
N 140 -400 100 -400 {}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l27 lab=vssa}
N 140 -370 140 -130 {}
C {devices/lab_wire.sym} 140 -300 0 1 {name=l28 lab=vbn}
T {four units, K = 4} -500 -260 0 0 0.2 0.2 {}
N -520 -200 -20 -200 {}
C {devices/lab_wire.sym} -300 -200 0 0 {name=l29 lab=n2}
C {nfet.sym} -500 -100 0 1 {name=M6 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -520 -130 -520 -200 {}
N -520 -70 -520 0 {}
N -520 -100 -540 -100 {}
C {devices/lab_pin.sym} -540 -100 0 0 {name=l30 lab=vssa}
C {nfet.sym} -380 -100 0 0 {name=M7 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -360 -130 -360 -200 {}
N -360 -70 -360 0 {}
N -360 -100 -340 -100 {}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l31 lab=vssa}
N -480 -100 -400 -100 {}
C {nfet.sym} -160 -100 0 1 {name=M8 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -180 -130 -180 -200 {}
N -180 -70 -180 0 {}
N -180 -100 -200 -100 {}
C {devices/lab_pin.sym} -200 -100 0 0 {name=l32 lab=vssa}
C {nfet.sym} -40 -100 0 0 {name=M9 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -20 -130 -20 -200 {}
N -20 -70 -20 0 {}
N -20 -100 0 -100 {}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l33 lab=vssa}
N -140 -100 -60 -100 {}
N -440 -100 -440 -40 {}
N -120 -100 -120 -40 {}
N 100 -100 100 -40 {}
N -440 -40 -120 -40 {}
N -120 -40 100 -40 {}
N -520 0 -280 0 {}
N -280 0 -20 0 {}
C {devices/lab_wire.sym} -420 0 0 0 {name=l34 lab=vr}
C {sg13g2_pr/rppd.sym} -280 100 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {about 50 kohm, 1 uA with K = 4} -250 90 0 0 0.2 0.2 {}
N -280 0 -280 70 {}
N -280 130 -280 300 {}
C {nfet.sym} 120 -100 0 0 {name=M5 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {unit, weak inversion} 160 -20 0 0 0.2 0.2 {}
N 100 -100 100 -160 {}
N 100 -160 140 -160 {}
N 140 -100 140 -70 {}
N 140 -70 140 300 {}
N 140 -250 260 -250 {}
N 260 -250 380 -250 {}
C {sg13g2_pr/cap_cpara.sym} 260 -220 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
N 260 -190 260 -170 {}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l35 lab=vssa}
N 380 -250 380 -130 {}
C {nfet.sym} 360 -100 0 0 {name=M19 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {clamp, minimum} 390 -20 0 0 0.2 0.2 {}
N 300 -100 340 -100 {}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l36 lab=pd_b}
N 380 -100 380 -70 {}
N 380 -70 380 300 {}
C {pfet.sym} 480 -560 0 0 {name=M18 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {clamp,
l=0.2 for leakage} 310 -660 0 0 0.2 0.2 {}
N 500 -560 500 -590 {}
N 500 -590 500 -700 {}
N 420 -560 460 -560 {}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l37 lab=pd_n}
N 500 -530 500 -340 {}
N 440 -340 500 -340 {}
N 500 -340 600 -340 {}
C {sg13g2_pr/cap_cpara.sym} 440 -310 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
N 440 -280 440 -260 {}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l38 lab=vssa}
C {pfet.sym} 620 -420 0 1 {name=M16 model=sg13_lv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {vbp diode,
1/20 of the tail} 620 -520 0 0 0.2 0.2 {}
N 600 -420 600 -450 {}
N 600 -450 600 -700 {}
N 600 -390 600 -340 {}
N 600 -340 700 -340 {}
N 700 -340 700 -420 {}
N 640 -420 700 -420 {}
N 700 -420 740 -420 {}
N 740 -420 800 -420 {}
N 740 -420 740 -640 {}
N 740 -640 1100 -640 {}
C {nfet.sym} 580 -240 2 1 {name=M15 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 600 -340 600 -270 {}
N 520 -240 560 -240 {}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l39 lab=pd_n}
N 600 -240 640 -240 {}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l40 lab=vssa}
N 600 -210 600 -90 {}
C {devices/lab_wire.sym} 600 -150 0 1 {name=l41 lab=n3}
C {nfet.sym} 580 -60 0 0 {name=M14 model=sg13_lv_nmos w=9.5u l=2u ng=1 m=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u}
T {half the unit,
0.5 uA} 610 -20 0 0 0.2 0.2 {}
N 600 -60 600 -30 {}
N 600 -30 600 300 {}
N 100 -40 540 -40 {}
N 540 -40 540 -60 {}
N 540 -60 560 -60 {}
C {pfet.sym} 820 -560 0 0 {name=M31 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 840 -560 840 -590 {}
N 840 -590 840 -700 {}
N 760 -560 800 -560 {}
C {devices/lab_pin.sym} 760 -560 0 0 {name=l43 lab=pd_b}
N 840 -530 840 -450 {}
C {devices/lab_wire.sym} 840 -510 0 1 {name=l44 lab=vt_top}
C {pfet.sym} 820 -420 0 0 {name=M32 model=sg13_lv_pmos w=9u l=0.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u}
T {9x the diode,
about 5 uA} 920 -470 0 0 0.2 0.2 {}
N 840 -420 880 -420 {}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l45 lab=vdda}
N 840 -390 840 -320 {}
N 840 -320 840 -270 {}
C {pfet.sym} 820 -240 0 0 {name=M33 model=sg13_lv_pmos w=20u l=0.2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
T {same as the preamp
input device} 650 -310 0 0 0.2 0.2 {}
N 840 -240 840 -270 {}
N 800 -240 800 -180 {}
N 800 -180 840 -180 {}
N 840 -210 840 -180 {}
N 840 -180 840 300 {}
N 840 -320 960 -320 {}
N 960 -320 1040 -320 {}
N 1040 -320 1100 -320 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -290 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
N 1040 -260 1040 -240 {}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l46 lab=vssa}
N 960 -320 960 -130 {}
C {nfet.sym} 940 -100 0 0 {name=M34 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum, vcm to
vssa in power-down} 970 -60 0 0 0.2 0.2 {}
N 960 -100 960 -70 {}
N 960 -70 960 300 {}
N 880 -100 920 -100 {}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l47 lab=pd_b}
T {the cuts are minimum length and open every branch in power-down,
while the clamps hold vpc and vbp at vdda and vbn and vcm at vssa. C1 to C4 are estimated wire loads.} -2000 360 0 0 0.2 0.2 {}
