v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vx}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vl}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vn}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=bm3}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=bm2}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=bm1}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=bm0}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=bi}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=bl3}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=bl2}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=bl1}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=bl0}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=tb2}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=tb1}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=tb0}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=vssa}
T {msb half and input unit} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CM3_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vx}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=bm3}
T {unit 6 x 6 um, 55 fF} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 0 0 0 {name=CM3_1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l3 lab=vx}
C {devices/lab_pin.sym} 140 30 0 0 {name=l4 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=CM3_2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vx}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CM3_3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=vx}
C {devices/lab_pin.sym} 420 30 0 0 {name=l8 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CM3_4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l9 lab=vx}
C {devices/lab_pin.sym} 560 30 0 0 {name=l10 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CM3_5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l11 lab=vx}
C {devices/lab_pin.sym} 700 30 0 0 {name=l12 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CM3_6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l13 lab=vx}
C {devices/lab_pin.sym} 840 30 0 0 {name=l14 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 980 0 0 0 {name=CM3_7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=vx}
C {devices/lab_pin.sym} 980 30 0 0 {name=l16 lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CM2_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=vx}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=bm2}
T {unit 6 x 6 um, 55 fF} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 200 0 0 {name=CM2_1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 170 0 0 {name=l19 lab=vx}
C {devices/lab_pin.sym} 140 230 0 0 {name=l20 lab=bm2}
C {sg13g2_pr/cap_cmim.sym} 280 200 0 0 {name=CM2_2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l21 lab=vx}
C {devices/lab_pin.sym} 280 230 0 0 {name=l22 lab=bm2}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=CM2_3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l23 lab=vx}
C {devices/lab_pin.sym} 420 230 0 0 {name=l24 lab=bm2}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CM1_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=vx}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=bm1}
T {unit 6 x 6 um, 55 fF} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 400 0 0 {name=CM1_1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 370 0 0 {name=l27 lab=vx}
C {devices/lab_pin.sym} 140 430 0 0 {name=l28 lab=bm1}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CM0_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l29 lab=vx}
C {devices/lab_pin.sym} 0 630 0 0 {name=l30 lab=bm0}
T {unit 6 x 6 um, 55 fF} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CI_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l31 lab=vx}
C {devices/lab_pin.sym} 0 830 0 0 {name=l32 lab=bi}
T {input unit} 60 780 0 0 0.2 0.2 {}
T {lsb half} 0 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CL3_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l33 lab=vl}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l34 lab=bl3}
T {unit} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 1200 0 0 {name=CL3_1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 1170 0 0 {name=l35 lab=vl}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l36 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 280 1200 0 0 {name=CL3_2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l37 lab=vl}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l38 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 420 1200 0 0 {name=CL3_3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l39 lab=vl}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l40 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 560 1200 0 0 {name=CL3_4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1170 0 0 {name=l41 lab=vl}
C {devices/lab_pin.sym} 560 1230 0 0 {name=l42 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 700 1200 0 0 {name=CL3_5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l43 lab=vl}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l44 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 840 1200 0 0 {name=CL3_6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l45 lab=vl}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l46 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 980 1200 0 0 {name=CL3_7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l47 lab=vl}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l48 lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CL2_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l49 lab=vl}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l50 lab=bl2}
T {unit} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 1400 0 0 {name=CL2_1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 1370 0 0 {name=l51 lab=vl}
C {devices/lab_pin.sym} 140 1430 0 0 {name=l52 lab=bl2}
C {sg13g2_pr/cap_cmim.sym} 280 1400 0 0 {name=CL2_2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 1370 0 0 {name=l53 lab=vl}
C {devices/lab_pin.sym} 280 1430 0 0 {name=l54 lab=bl2}
C {sg13g2_pr/cap_cmim.sym} 420 1400 0 0 {name=CL2_3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l55 lab=vl}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l56 lab=bl2}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CL1_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l57 lab=vl}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l58 lab=bl1}
T {unit} 60 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 1600 0 0 {name=CL1_1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 1570 0 0 {name=l59 lab=vl}
C {devices/lab_pin.sym} 140 1630 0 0 {name=l60 lab=bl1}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CL0_0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l61 lab=vl}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l62 lab=bl0}
T {unit} 60 1780 0 0 0.2 0.2 {}
T {bridge, metal5 plate on vx} 0 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CB model=cap_cmim w=6.145u l=6.145u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l63 lab=vl}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l64 lab=vx}
T {C_L / 15 between trim codes 3 and 4} 60 2180 0 0 0.2 0.2 {}
T {trim} 0 2400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=CT2_0 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l65 lab=vl}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l66 lab=tb2}
T {0.14 unit, 0.12 LSB a step} 60 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 2600 0 0 {name=CT2_1 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 2570 0 0 {name=l67 lab=vl}
C {devices/lab_pin.sym} 140 2630 0 0 {name=l68 lab=tb2}
C {sg13g2_pr/cap_cmim.sym} 280 2600 0 0 {name=CT2_2 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 2570 0 0 {name=l69 lab=vl}
C {devices/lab_pin.sym} 280 2630 0 0 {name=l70 lab=tb2}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=CT2_3 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 0 {name=l71 lab=vl}
C {devices/lab_pin.sym} 420 2630 0 0 {name=l72 lab=tb2}
C {sg13g2_pr/cap_cmim.sym} 0 2800 0 0 {name=CT1_0 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2770 0 0 {name=l73 lab=vl}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l74 lab=tb1}
T {0.14 unit, 0.12 LSB a step} 60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 2800 0 0 {name=CT1_1 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 2770 0 0 {name=l75 lab=vl}
C {devices/lab_pin.sym} 140 2830 0 0 {name=l76 lab=tb1}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CT0_0 model=cap_cmim w=2.2u l=2.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2970 0 0 {name=l77 lab=vl}
C {devices/lab_pin.sym} 0 3030 0 0 {name=l78 lab=tb0}
T {0.14 unit, 0.12 LSB a step} 60 2980 0 0 0.2 0.2 {}
T {vn hold} 0 3200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CN0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3370 0 0 {name=l79 lab=vn}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l80 lab=vssa}
T {31 units with the part below match the total on vx} 60 3380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 3400 0 0 {name=CN1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 3370 0 0 {name=l81 lab=vn}
C {devices/lab_pin.sym} 140 3430 0 0 {name=l82 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 3400 0 0 {name=CN2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 3370 0 0 {name=l83 lab=vn}
C {devices/lab_pin.sym} 280 3430 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 3400 0 0 {name=CN3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l85 lab=vn}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l86 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 560 3400 0 0 {name=CN4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 3370 0 0 {name=l87 lab=vn}
C {devices/lab_pin.sym} 560 3430 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 3400 0 0 {name=CN5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3370 0 0 {name=l89 lab=vn}
C {devices/lab_pin.sym} 700 3430 0 0 {name=l90 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 3400 0 0 {name=CN6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 3370 0 0 {name=l91 lab=vn}
C {devices/lab_pin.sym} 840 3430 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 980 3400 0 0 {name=CN7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 3370 0 0 {name=l93 lab=vn}
C {devices/lab_pin.sym} 980 3430 0 0 {name=l94 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1120 3400 0 0 {name=CN8 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 3370 0 0 {name=l95 lab=vn}
C {devices/lab_pin.sym} 1120 3430 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 3600 0 0 {name=CN9 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l97 lab=vn}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 140 3600 0 0 {name=CN10 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 3570 0 0 {name=l99 lab=vn}
C {devices/lab_pin.sym} 140 3630 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 3600 0 0 {name=CN11 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 3570 0 0 {name=l101 lab=vn}
C {devices/lab_pin.sym} 280 3630 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 3600 0 0 {name=CN12 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l103 lab=vn}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 560 3600 0 0 {name=CN13 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 3570 0 0 {name=l105 lab=vn}
C {devices/lab_pin.sym} 560 3630 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 3600 0 0 {name=CN14 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 3570 0 0 {name=l107 lab=vn}
C {devices/lab_pin.sym} 700 3630 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 3600 0 0 {name=CN15 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 3570 0 0 {name=l109 lab=vn}
C {devices/lab_pin.sym} 840 3630 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 980 3600 0 0 {name=CN16 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 3570 0 0 {name=l111 lab=vn}
C {devices/lab_pin.sym} 980 3630 0 0 {name=l112 lab=vssa}
T {estimated wire and plate loads} 0 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=CP1 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l113 lab=bm3}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 140 4000 0 0 {name=CP2 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 140 3970 0 0 {name=l115 lab=bm3}
C {devices/lab_pin.sym} 140 4030 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 280 4000 0 0 {name=CP3 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 280 3970 0 0 {name=l117 lab=bm3}
C {devices/lab_pin.sym} 280 4030 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 420 4000 0 0 {name=CP4 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 420 3970 0 0 {name=l119 lab=bm3}
C {devices/lab_pin.sym} 420 4030 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 560 4000 0 0 {name=CP5 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 560 3970 0 0 {name=l121 lab=bm3}
C {devices/lab_pin.sym} 560 4030 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 4000 0 0 {name=CP6 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 700 3970 0 0 {name=l123 lab=bm3}
C {devices/lab_pin.sym} 700 4030 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 840 4000 0 0 {name=CP7 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 840 3970 0 0 {name=l125 lab=bm3}
C {devices/lab_pin.sym} 840 4030 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 980 4000 0 0 {name=CP8 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 980 3970 0 0 {name=l127 lab=bm3}
C {devices/lab_pin.sym} 980 4030 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1120 4000 0 0 {name=CP9 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1120 3970 0 0 {name=l129 lab=bm2}
C {devices/lab_pin.sym} 1120 4030 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1260 4000 0 0 {name=CP10 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1260 3970 0 0 {name=l131 lab=bm2}
C {devices/lab_pin.sym} 1260 4030 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1400 4000 0 0 {name=CP11 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3970 0 0 {name=l133 lab=bm2}
C {devices/lab_pin.sym} 1400 4030 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1540 4000 0 0 {name=CP12 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 3970 0 0 {name=l135 lab=bm2}
C {devices/lab_pin.sym} 1540 4030 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1680 4000 0 0 {name=CP13 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 3970 0 0 {name=l137 lab=bm1}
C {devices/lab_pin.sym} 1680 4030 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1820 4000 0 0 {name=CP14 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1820 3970 0 0 {name=l139 lab=bm1}
C {devices/lab_pin.sym} 1820 4030 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1960 4000 0 0 {name=CP15 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1960 3970 0 0 {name=l141 lab=bm0}
C {devices/lab_pin.sym} 1960 4030 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 4000 0 0 {name=CP16 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2100 3970 0 0 {name=l143 lab=bi}
C {devices/lab_pin.sym} 2100 4030 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2240 4000 0 0 {name=CP17 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2240 3970 0 0 {name=l145 lab=bl3}
C {devices/lab_pin.sym} 2240 4030 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2380 4000 0 0 {name=CP18 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2380 3970 0 0 {name=l147 lab=bl3}
C {devices/lab_pin.sym} 2380 4030 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2520 4000 0 0 {name=CP19 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2520 3970 0 0 {name=l149 lab=bl3}
C {devices/lab_pin.sym} 2520 4030 0 0 {name=l150 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2660 4000 0 0 {name=CP20 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2660 3970 0 0 {name=l151 lab=bl3}
C {devices/lab_pin.sym} 2660 4030 0 0 {name=l152 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2800 4000 0 0 {name=CP21 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2800 3970 0 0 {name=l153 lab=bl3}
C {devices/lab_pin.sym} 2800 4030 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2940 4000 0 0 {name=CP22 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2940 3970 0 0 {name=l155 lab=bl3}
C {devices/lab_pin.sym} 2940 4030 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3080 4000 0 0 {name=CP23 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3080 3970 0 0 {name=l157 lab=bl3}
C {devices/lab_pin.sym} 3080 4030 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3220 4000 0 0 {name=CP24 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3220 3970 0 0 {name=l159 lab=bl3}
C {devices/lab_pin.sym} 3220 4030 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3360 4000 0 0 {name=CP25 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3360 3970 0 0 {name=l161 lab=bl2}
C {devices/lab_pin.sym} 3360 4030 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3500 4000 0 0 {name=CP26 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3500 3970 0 0 {name=l163 lab=bl2}
C {devices/lab_pin.sym} 3500 4030 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3640 4000 0 0 {name=CP27 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3640 3970 0 0 {name=l165 lab=bl2}
C {devices/lab_pin.sym} 3640 4030 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3780 4000 0 0 {name=CP28 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3780 3970 0 0 {name=l167 lab=bl2}
C {devices/lab_pin.sym} 3780 4030 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3920 4000 0 0 {name=CP29 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 3920 3970 0 0 {name=l169 lab=bl1}
C {devices/lab_pin.sym} 3920 4030 0 0 {name=l170 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4060 4000 0 0 {name=CP30 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 4060 3970 0 0 {name=l171 lab=bl1}
C {devices/lab_pin.sym} 4060 4030 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 4200 4000 0 0 {name=CP31 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 4200 3970 0 0 {name=l173 lab=bl0}
C {devices/lab_pin.sym} 4200 4030 0 0 {name=l174 lab=vssa}
T {metal5 plate 7.2 um square over field oxide, 7.1 aF/um2 and 27.5 aF/um to substrate} 0 4060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=CP32 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 0 4170 0 0 {name=l175 lab=tb2}
C {devices/lab_pin.sym} 0 4230 0 0 {name=l176 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 140 4200 0 0 {name=CP33 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 140 4170 0 0 {name=l177 lab=tb2}
C {devices/lab_pin.sym} 140 4230 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 280 4200 0 0 {name=CP34 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 280 4170 0 0 {name=l179 lab=tb2}
C {devices/lab_pin.sym} 280 4230 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 420 4200 0 0 {name=CP35 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 420 4170 0 0 {name=l181 lab=tb2}
C {devices/lab_pin.sym} 420 4230 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 560 4200 0 0 {name=CP36 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 560 4170 0 0 {name=l183 lab=tb1}
C {devices/lab_pin.sym} 560 4230 0 0 {name=l184 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 700 4200 0 0 {name=CP37 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 700 4170 0 0 {name=l185 lab=tb1}
C {devices/lab_pin.sym} 700 4230 0 0 {name=l186 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 840 4200 0 0 {name=CP38 model=cparasitic C=0.46f spiceprefix=X}
C {devices/lab_pin.sym} 840 4170 0 0 {name=l187 lab=tb0}
C {devices/lab_pin.sym} 840 4230 0 0 {name=l188 lab=vssa}
T {metal5 plate 3.4 um square, same coefficients} 0 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4400 0 0 {name=CP39 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l189 lab=vx}
C {devices/lab_pin.sym} 0 4430 0 0 {name=l190 lab=vssa}
T {bridge metal5 plate, 7.35 um square} 60 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 4400 0 0 {name=CP40 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 700 4370 0 0 {name=l191 lab=vx}
C {devices/lab_pin.sym} 700 4430 0 0 {name=l192 lab=vssa}
T {150 um of topmetal1 across the array and 50 um to the comparator} 760 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4600 0 0 {name=CP41 model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 0 4570 0 0 {name=l193 lab=vn}
C {devices/lab_pin.sym} 0 4630 0 0 {name=l194 lab=vssa}
T {100 um of topmetal1 over the hold units and the run to the comparator} 60 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 4600 0 0 {name=CP42 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 700 4570 0 0 {name=l195 lab=vl}
C {devices/lab_pin.sym} 700 4630 0 0 {name=l196 lab=vssa}
T {120 um of topmetal1 joining the lsb units, trim and bridge} 760 4580 0 0 0.2 0.2 {}
T {attenuation on vx} 0 4800 0 0 0.2 0.2 {}
T {14 units halve the swing at vx, so vx stays above vssa at ff_hot with vcm near 0.29 V} 60 4980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=CA0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 4970 0 0 {name=l197 lab=vx}
C {devices/lab_pin.sym} 0 5030 0 0 {name=l198 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 140 5000 0 0 {name=CA1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 4970 0 0 {name=l199 lab=vx}
C {devices/lab_pin.sym} 140 5030 0 0 {name=l200 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 5000 0 0 {name=CA2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 4970 0 0 {name=l201 lab=vx}
C {devices/lab_pin.sym} 280 5030 0 0 {name=l202 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 5000 0 0 {name=CA3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 4970 0 0 {name=l203 lab=vx}
C {devices/lab_pin.sym} 420 5030 0 0 {name=l204 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 560 5000 0 0 {name=CA4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 4970 0 0 {name=l205 lab=vx}
C {devices/lab_pin.sym} 560 5030 0 0 {name=l206 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 5000 0 0 {name=CA5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 4970 0 0 {name=l207 lab=vx}
C {devices/lab_pin.sym} 700 5030 0 0 {name=l208 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 5000 0 0 {name=CA6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 4970 0 0 {name=l209 lab=vx}
C {devices/lab_pin.sym} 840 5030 0 0 {name=l210 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 5200 0 0 {name=CA7 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5170 0 0 {name=l211 lab=vx}
C {devices/lab_pin.sym} 0 5230 0 0 {name=l212 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 140 5200 0 0 {name=CA8 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 5170 0 0 {name=l213 lab=vx}
C {devices/lab_pin.sym} 140 5230 0 0 {name=l214 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 5200 0 0 {name=CA9 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 5170 0 0 {name=l215 lab=vx}
C {devices/lab_pin.sym} 280 5230 0 0 {name=l216 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 5200 0 0 {name=CA10 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 5170 0 0 {name=l217 lab=vx}
C {devices/lab_pin.sym} 420 5230 0 0 {name=l218 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 560 5200 0 0 {name=CA11 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 5170 0 0 {name=l219 lab=vx}
C {devices/lab_pin.sym} 560 5230 0 0 {name=l220 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 5200 0 0 {name=CA12 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 5170 0 0 {name=l221 lab=vx}
C {devices/lab_pin.sym} 700 5230 0 0 {name=l222 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 5200 0 0 {name=CA13 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 5170 0 0 {name=l223 lab=vx}
C {devices/lab_pin.sym} 840 5230 0 0 {name=l224 lab=vssa}
T {vn hold, continued} 0 5400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5600 0 0 {name=CN17 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5570 0 0 {name=l225 lab=vn}
C {devices/lab_pin.sym} 0 5630 0 0 {name=l226 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 140 5600 0 0 {name=CN18 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 5570 0 0 {name=l227 lab=vn}
C {devices/lab_pin.sym} 140 5630 0 0 {name=l228 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 5600 0 0 {name=CN19 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 5570 0 0 {name=l229 lab=vn}
C {devices/lab_pin.sym} 280 5630 0 0 {name=l230 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 5600 0 0 {name=CN20 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 5570 0 0 {name=l231 lab=vn}
C {devices/lab_pin.sym} 420 5630 0 0 {name=l232 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 560 5600 0 0 {name=CN21 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 5570 0 0 {name=l233 lab=vn}
C {devices/lab_pin.sym} 560 5630 0 0 {name=l234 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 5600 0 0 {name=CN22 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 5570 0 0 {name=l235 lab=vn}
C {devices/lab_pin.sym} 700 5630 0 0 {name=l236 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 5600 0 0 {name=CN23 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 5570 0 0 {name=l237 lab=vn}
C {devices/lab_pin.sym} 840 5630 0 0 {name=l238 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 0 5800 0 0 {name=CN24 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 5770 0 0 {name=l239 lab=vn}
C {devices/lab_pin.sym} 0 5830 0 0 {name=l240 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 140 5800 0 0 {name=CN25 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 5770 0 0 {name=l241 lab=vn}
C {devices/lab_pin.sym} 140 5830 0 0 {name=l242 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 280 5800 0 0 {name=CN26 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 5770 0 0 {name=l243 lab=vn}
C {devices/lab_pin.sym} 280 5830 0 0 {name=l244 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 420 5800 0 0 {name=CN27 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 5770 0 0 {name=l245 lab=vn}
C {devices/lab_pin.sym} 420 5830 0 0 {name=l246 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 560 5800 0 0 {name=CN28 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 5770 0 0 {name=l247 lab=vn}
C {devices/lab_pin.sym} 560 5830 0 0 {name=l248 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 700 5800 0 0 {name=CN29 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 5770 0 0 {name=l249 lab=vn}
C {devices/lab_pin.sym} 700 5830 0 0 {name=l250 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 840 5800 0 0 {name=CN30 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 5770 0 0 {name=l251 lab=vn}
C {devices/lab_pin.sym} 840 5830 0 0 {name=l252 lab=vssa}
