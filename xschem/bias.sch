v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -2400 -480 0 0 {name=p1 lab=pd}
C {devices/opin.sym} 1200 -640 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} 1200 -320 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -2400 -700 2 0 {name=p4 lab=vdda}
C {devices/iopin.sym} -2400 300 2 0 {name=p5 lab=vssa}
N -2400 -700 840 -700 {}
N -2400 300 1100 300 {}
T {pd buffers, minimum size} -2240 -780 0 0 0.3 0.3 {}
T {start-up} -1740 -780 0 0 0.3 0.3 {}
T {beta multiplier} -420 -780 0 0 0.3 0.3 {}
T {vbp} 480 -780 0 0 0.3 0.3 {}
T {vcm driver} 800 -780 0 0 0.3 0.3 {}
N -2400 -480 -2220 -480 {}
C {pfet.sym} -2200 -560 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -2180 -560 -2180 -590 {}
N -2180 -590 -2180 -700 {}
C {nfet.sym} -2200 -400 0 0 {name=M2 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -2180 -400 -2180 -370 {}
N -2180 -370 -2180 300 {}
N -2180 -530 -2180 -430 {}
N -2220 -560 -2220 -400 {}
N -2180 -480 -1970 -480 {}
C {devices/lab_wire.sym} -2080 -480 0 0 {name=l1 lab=pd_n}
C {pfet.sym} -1950 -560 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1930 -560 -1930 -590 {}
N -1930 -590 -1930 -700 {}
C {nfet.sym} -1950 -400 0 0 {name=M4 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -1930 -400 -1930 -370 {}
N -1930 -370 -1930 300 {}
N -1930 -530 -1930 -430 {}
N -1970 -560 -1970 -400 {}
N -1930 -480 -1840 -480 {}
C {devices/lab_pin.sym} -1840 -480 0 1 {name=l2 lab=pd_b}
C {pfet.sym} -1720 -420 0 0 {name=M26 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum,
l=0.2 for leakage} -1880 -330 0 0 0.2 0.2 {}
N -1700 -420 -1700 -450 {}
N -1700 -450 -1700 -700 {}
N -1780 -420 -1740 -420 {}
C {devices/lab_pin.sym} -1780 -420 0 0 {name=l3 lab=pd_n}
N -1700 -390 -1700 -340 {}
N -1700 -340 -1500 -340 {}
C {pfet.sym} -1520 -560 0 0 {name=M22 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv and long,
under 120 nA} -1690 -600 0 0 0.2 0.2 {}
N -1500 -560 -1500 -590 {}
N -1500 -590 -1500 -700 {}
N -1500 -530 -1500 -450 {}
C {devices/lab_wire.sym} -1500 -490 0 1 {name=l4 lab=su1}
C {pfet.sym} -1520 -420 0 0 {name=M23 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1500 -420 -1400 -420 {}
C {devices/lab_pin.sym} -1400 -420 0 1 {name=l5 lab=vdda}
N -1540 -560 -1540 -420 {}
N -1220 -220 -1220 -620 {}
N -1220 -620 -1560 -620 {}
N -1560 -620 -1560 -490 {}
N -1560 -490 -1540 -490 {}
N -1500 -390 -1500 -130 {}
C {devices/lab_wire.sym} -1500 -170 0 1 {name=l7 lab=su}
C {pfet.sym} -1620 -260 0 1 {name=M29 model=sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {couples su to
vdda at power-up} -1850 -240 0 0 0.2 0.2 {}
N -1600 -260 -1500 -260 {}
N -1640 -290 -1640 -260 {}
N -1640 -260 -1640 -230 {}
N -1640 -230 -1640 -200 {}
C {devices/lab_pin.sym} -1640 -200 0 0 {name=l8 lab=vdda}
C {nfet.sym} -1520 -100 0 0 {name=M24 model=sg13_lv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {a fifth of the unit,
outdrives the pull-up} -1740 -170 0 0 0.2 0.2 {}
N -1500 -100 -1400 -100 {}
C {devices/lab_pin.sym} -1400 -100 0 1 {name=l9 lab=vssa}
N -1500 -70 -1500 30 {}
C {devices/lab_wire.sym} -1500 -20 0 1 {name=l11 lab=nd}
C {nfet.sym} -1520 60 0 0 {name=M25 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1500 60 -1500 90 {}
N -1500 90 -1500 300 {}
N -1580 60 -1540 60 {}
C {devices/lab_pin.sym} -1580 60 0 0 {name=l12 lab=pd_n}
N -1500 -220 -1340 -220 {}
C {pfet.sym} -1320 -300 0 0 {name=M27 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum,
l=0.2 for leakage} -1485 -330 0 0 0.2 0.2 {}
N -1300 -300 -1300 -330 {}
N -1300 -330 -1300 -700 {}
C {nfet.sym} -1320 -140 0 0 {name=M28 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum} -1290 -100 0 0 0.2 0.2 {}
N -1300 -140 -1300 -110 {}
N -1300 -110 -1300 300 {}
N -1300 -270 -1300 -170 {}
N -1340 -300 -1340 -140 {}
N -1300 -220 -1220 -220 {}
C {devices/lab_wire.sym} -1260 -220 0 0 {name=l13 lab=sy}
N -1220 -220 -1220 -60 {}
C {nfet.sym} -1200 -60 0 0 {name=M30 model=sg13_lv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {holds sy low
at power-up} -1170 0 0 0 0.2 0.2 {}
N -1180 -90 -1180 -60 {}
N -1180 -60 -1180 -30 {}
N -1180 -30 -1180 300 {}
C {nfet.sym} -1060 -300 0 0 {name=M20 model=sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {injects a few uA} -1020 -420 0 0 0.2 0.2 {}
N -1500 -360 -1120 -360 {}
N -1120 -360 -1120 -300 {}
N -1120 -300 -1080 -300 {}
N -1040 -300 -940 -300 {}
C {devices/lab_pin.sym} -940 -300 0 1 {name=l15 lab=vssa}
N -1040 -270 -1040 -190 {}
C {devices/lab_wire.sym} -1040 -230 0 1 {name=l16 lab=ns}
C {nfet.sym} -1060 -160 0 0 {name=M21 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -1120 -160 -1080 -160 {}
C {devices/lab_pin.sym} -1120 -160 0 0 {name=l17 lab=pd_n}
N -1040 -160 -940 -160 {}
C {devices/lab_pin.sym} -940 -160 0 1 {name=l18 lab=vssa}
N -1040 -330 -1040 -480 {}
N -1040 -480 -400 -480 {}
N -400 -480 -280 -480 {}
N -280 -480 -100 -480 {}
C {devices/lab_wire.sym} -520 -480 0 0 {name=l20 lab=vpc}
C {sg13g2_pr/cap_cpara.sym} -400 -450 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N -400 -420 -400 -400 {}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l21 lab=vssa}
C {pfet.sym} -300 -560 0 0 {name=M17 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {clamp,
l=0.2 for leakage} -460 -660 0 0 0.2 0.2 {}
N -280 -560 -280 -590 {}
N -280 -590 -280 -700 {}
N -280 -530 -280 -480 {}
N -360 -560 -320 -560 {}
C {devices/lab_pin.sym} -360 -560 0 0 {name=l22 lab=pd_n}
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
N -60 -400 -60 -330 {}
C {devices/lab_pin.sym} -60 -330 0 1 {name=l25 lab=vssa}
N -100 -370 -100 -200 {}
C {nfet.sym} 160 -400 2 0 {name=M12 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 180 -400 220 -400 {}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l26 lab=pd_n}
N 140 -400 100 -400 {}
N 100 -400 100 -330 {}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l27 lab=vssa}
N 140 -370 140 -130 {}
C {devices/lab_wire.sym} 140 -300 0 1 {name=l28 lab=vbn}
T {four units, K = 4} -560 -260 0 0 0.2 0.2 {}
N -740 -200 -80 -200 {}
C {devices/lab_wire.sym} -400 -200 0 0 {name=l29 lab=n2}
C {nfet.sym} -720 -100 0 1 {name=M6 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -740 -130 -740 -200 {}
N -740 -70 -740 0 {}
N -740 -100 -840 -100 {}
C {devices/lab_pin.sym} -840 -100 0 0 {name=l30 lab=vssa}
C {nfet.sym} -600 -100 0 0 {name=M7 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -580 -130 -580 -200 {}
N -580 -70 -580 0 {}
N -580 -100 -480 -100 {}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l31 lab=vssa}
N -700 -100 -620 -100 {}
C {nfet.sym} -220 -100 0 1 {name=M8 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -240 -130 -240 -200 {}
N -240 -70 -240 0 {}
N -240 -100 -340 -100 {}
C {devices/lab_pin.sym} -340 -100 0 0 {name=l32 lab=vssa}
C {nfet.sym} -100 -100 0 0 {name=M9 model=sg13_lv_nmos w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u}
N -80 -130 -80 -200 {}
N -80 -70 -80 0 {}
N -80 -100 20 -100 {}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l33 lab=vssa}
N -200 -100 -120 -100 {}
N -660 -100 -660 -40 {}
N -160 -100 -160 -40 {}
N 100 -100 100 -40 {}
N -660 -40 -160 -40 {}
N -160 -40 100 -40 {}
N -1040 -130 -1040 -40 {}
N -1040 -40 -660 -40 {}
N -1040 -40 -1540 -40 {}
N -1540 -40 -1540 -100 {}
N -740 0 -410 0 {}
N -410 0 -80 0 {}
C {devices/lab_wire.sym} -640 0 0 0 {name=l34 lab=vr}
C {sg13g2_pr/rppd.sym} -410 100 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
T {about 50 kohm, 1 uA with K = 4} -380 90 0 0 0.2 0.2 {}
N -410 0 -410 70 {}
N -410 130 -410 300 {}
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
T {diode, 1/20
of the tail} 620 -530 0 0 0.2 0.2 {}
N 600 -420 600 -450 {}
N 600 -450 600 -700 {}
N 600 -390 600 -340 {}
N 600 -340 700 -340 {}
N 700 -340 700 -420 {}
N 640 -420 700 -420 {}
N 700 -420 720 -420 {}
N 720 -420 800 -420 {}
N 720 -420 720 -640 {}
N 720 -640 1200 -640 {}
C {nfet.sym} 580 -240 2 1 {name=M15 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 600 -340 600 -270 {}
N 520 -240 560 -240 {}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l39 lab=pd_n}
N 600 -240 700 -240 {}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l40 lab=vssa}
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
C {pfet.sym} 860 -560 0 1 {name=M31 model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
N 840 -560 840 -590 {}
N 840 -590 840 -700 {}
N 880 -560 920 -560 {}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l43 lab=pd_b}
N 840 -530 840 -450 {}
C {devices/lab_wire.sym} 840 -510 0 1 {name=l44 lab=vt_top}
C {pfet.sym} 820 -420 0 0 {name=M32 model=sg13_lv_pmos w=9u l=0.5u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u}
T {9x the diode,
about 5 uA} 920 -470 0 0 0.2 0.2 {}
N 840 -420 940 -420 {}
C {devices/lab_pin.sym} 940 -420 0 1 {name=l45 lab=vdda}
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
N 840 -320 1040 -320 {}
N 1040 -320 1100 -320 {}
N 1100 -320 1200 -320 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -290 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
N 1040 -260 1040 -240 {}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l46 lab=vssa}
N 1100 -320 1100 -130 {}
C {nfet.sym} 1080 -100 0 0 {name=M34 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum, vcm to
vssa in power-down} 1110 -60 0 0 0.2 0.2 {}
N 1100 -100 1100 -70 {}
N 1100 -70 1100 300 {}
N 1020 -100 1060 -100 {}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l47 lab=pd_b}
T {the cuts are minimum length and open every branch in power-down,
while the clamps hold vpc and vbp at vdda and vbn and vcm at vssa. C1 to C4 are estimated wire loads.} -2400 360 0 0 0.2 0.2 {}
