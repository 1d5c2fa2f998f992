v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=comp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=comp_clk}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vssa}
C {pfet.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0_0 lab=clk_n}
C {devices/lab_pin.sym} -20 0 0 1 {name=l0_1 lab=comp_clk}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0_2 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0_3 lab=vdda}
T {clock buffer, minimum} -40 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=M2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1_0 lab=clk_n}
C {devices/lab_pin.sym} -20 200 0 1 {name=l1_1 lab=comp_clk}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1_2 lab=vssa}
C {devices/lab_pin.sym} 20 200 0 0 {name=l1_3 lab=vssa}
T {clock buffer, minimum} -40 245 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=M3 model=sg13_lv_pmos w=2u l=0.2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 430 0 0 {name=l2_0 lab=clk}
C {devices/lab_pin.sym} -20 400 0 1 {name=l2_1 lab=clk_n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l2_2 lab=vdda}
C {devices/lab_pin.sym} 20 400 0 0 {name=l2_3 lab=vdda}
T {l=0.2 cuts pd leakage} -40 445 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=M4 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l3_0 lab=clk}
C {devices/lab_pin.sym} -20 600 0 1 {name=l3_1 lab=clk_n}
C {devices/lab_pin.sym} 20 630 0 0 {name=l3_2 lab=vssa}
C {devices/lab_pin.sym} 20 600 0 0 {name=l3_3 lab=vssa}
T {sized for tail and resets} -40 645 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=M5 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 20 770 0 0 {name=l4_0 lab=tail}
C {devices/lab_pin.sym} -20 800 0 1 {name=l4_1 lab=clk}
C {devices/lab_pin.sym} 20 830 0 0 {name=l4_2 lab=vssa}
C {devices/lab_pin.sym} 20 800 0 0 {name=l4_3 lab=vssa}
T {2 um, 3 ns decision at ss_cold} -40 845 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=M6 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 20 970 0 0 {name=l5_0 lab=dp}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l5_1 lab=inp}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l5_2 lab=tail}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l5_3 lab=vssa}
T {long for low vth at ss_cold} -40 1045 0 0 0.2 0.2 {}
C {nfet.sym} 360 0 0 0 {name=M7 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l6_0 lab=dn}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6_1 lab=inn}
C {devices/lab_pin.sym} 380 30 0 0 {name=l6_2 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6_3 lab=vssa}
T {long for low vth at ss_cold} 320 45 0 0 0.2 0.2 {}
C {nfet.sym} 360 200 0 0 {name=M8 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 170 0 0 {name=l7_0 lab=outa}
C {devices/lab_pin.sym} 340 200 0 1 {name=l7_1 lab=outb}
C {devices/lab_pin.sym} 380 230 0 0 {name=l7_2 lab=dp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l7_3 lab=vssa}
T {minimum length, fast regeneration} 320 245 0 0 0.2 0.2 {}
C {nfet.sym} 360 400 0 0 {name=M9 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 370 0 0 {name=l8_0 lab=outb}
C {devices/lab_pin.sym} 340 400 0 1 {name=l8_1 lab=outa}
C {devices/lab_pin.sym} 380 430 0 0 {name=l8_2 lab=dn}
C {devices/lab_pin.sym} 380 400 0 0 {name=l8_3 lab=vssa}
T {minimum length, fast regeneration} 320 445 0 0 0.2 0.2 {}
C {pfet.sym} 360 600 0 0 {name=M10 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 630 0 0 {name=l9_0 lab=outa}
C {devices/lab_pin.sym} 340 600 0 1 {name=l9_1 lab=outb}
C {devices/lab_pin.sym} 380 570 0 0 {name=l9_2 lab=vdda}
C {devices/lab_pin.sym} 380 600 0 0 {name=l9_3 lab=vdda}
T {minimum length, fast regeneration} 320 645 0 0 0.2 0.2 {}
C {pfet.sym} 360 800 0 0 {name=M11 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 380 830 0 0 {name=l10_0 lab=outb}
C {devices/lab_pin.sym} 340 800 0 1 {name=l10_1 lab=outa}
C {devices/lab_pin.sym} 380 770 0 0 {name=l10_2 lab=vdda}
C {devices/lab_pin.sym} 380 800 0 0 {name=l10_3 lab=vdda}
T {minimum length, fast regeneration} 320 845 0 0 0.2 0.2 {}
C {pfet.sym} 360 1000 0 0 {name=M12 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 380 1030 0 0 {name=l11_0 lab=outa}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l11_1 lab=clk}
C {devices/lab_pin.sym} 380 970 0 0 {name=l11_2 lab=vdda}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l11_3 lab=vdda}
T {minimum, resets in 1 ns} 320 1045 0 0 0.2 0.2 {}
C {pfet.sym} 720 0 0 0 {name=M13 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 740 30 0 0 {name=l12_0 lab=outb}
C {devices/lab_pin.sym} 700 0 0 1 {name=l12_1 lab=clk}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l12_2 lab=vdda}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12_3 lab=vdda}
T {minimum, resets in 1 ns} 680 45 0 0 0.2 0.2 {}
C {pfet.sym} 720 200 0 0 {name=M14 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 740 230 0 0 {name=l13_0 lab=dp}
C {devices/lab_pin.sym} 700 200 0 1 {name=l13_1 lab=clk}
C {devices/lab_pin.sym} 740 170 0 0 {name=l13_2 lab=vdda}
C {devices/lab_pin.sym} 740 200 0 0 {name=l13_3 lab=vdda}
T {minimum, resets in 1 ns} 680 245 0 0 0.2 0.2 {}
C {pfet.sym} 720 400 0 0 {name=M15 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 740 430 0 0 {name=l14_0 lab=dn}
C {devices/lab_pin.sym} 700 400 0 1 {name=l14_1 lab=clk}
C {devices/lab_pin.sym} 740 370 0 0 {name=l14_2 lab=vdda}
C {devices/lab_pin.sym} 740 400 0 0 {name=l14_3 lab=vdda}
T {minimum, resets in 1 ns} 680 445 0 0 0.2 0.2 {}
C {pfet.sym} 720 600 0 0 {name=M16 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 740 630 0 0 {name=l15_0 lab=set}
C {devices/lab_pin.sym} 700 600 0 1 {name=l15_1 lab=outa}
C {devices/lab_pin.sym} 740 570 0 0 {name=l15_2 lab=vdda}
C {devices/lab_pin.sym} 740 600 0 0 {name=l15_3 lab=vdda}
T {minimum, same load both sides} 680 645 0 0 0.2 0.2 {}
C {nfet.sym} 720 800 0 0 {name=M17 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 740 770 0 0 {name=l16_0 lab=set}
C {devices/lab_pin.sym} 700 800 0 1 {name=l16_1 lab=outa}
C {devices/lab_pin.sym} 740 830 0 0 {name=l16_2 lab=vssa}
C {devices/lab_pin.sym} 740 800 0 0 {name=l16_3 lab=vssa}
T {minimum, same load both sides} 680 845 0 0 0.2 0.2 {}
C {pfet.sym} 720 1000 0 0 {name=M18 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l17_0 lab=clear}
C {devices/lab_pin.sym} 700 1000 0 1 {name=l17_1 lab=outb}
C {devices/lab_pin.sym} 740 970 0 0 {name=l17_2 lab=vdda}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l17_3 lab=vdda}
T {minimum, same load both sides} 680 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1080 0 0 0 {name=M19 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l18_0 lab=clear}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l18_1 lab=outb}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l18_2 lab=vssa}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l18_3 lab=vssa}
T {minimum, same load both sides} 1040 45 0 0 0.2 0.2 {}
C {pfet.sym} 1080 200 0 0 {name=M20 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l19_0 lab=np1}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l19_1 lab=clear}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l19_2 lab=vdda}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l19_3 lab=vdda}
T {nor, l=0.2 for pd leakage} 1040 245 0 0 0.2 0.2 {}
C {pfet.sym} 1080 400 0 0 {name=M21 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l20_0 lab=np2}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l20_1 lab=comp_b}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l20_2 lab=np1}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l20_3 lab=vdda}
T {nor, l=0.2 for pd leakage} 1040 445 0 0 0.2 0.2 {}
C {pfet.sym} 1080 600 0 0 {name=M22 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l21_0 lab=comp}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l21_1 lab=idle_b}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l21_2 lab=np2}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l21_3 lab=vdda}
T {clears comp while idle} 1040 645 0 0 0.2 0.2 {}
C {nfet.sym} 1080 800 0 0 {name=M23 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l22_0 lab=comp}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l22_1 lab=clear}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l22_2 lab=vssa}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l22_3 lab=vssa}
T {minimum, drives 5 fF} 1040 845 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1000 0 0 {name=M24 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l23_0 lab=comp}
C {devices/lab_pin.sym} 1060 1000 0 1 {name=l23_1 lab=comp_b}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l23_2 lab=vssa}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l23_3 lab=vssa}
T {minimum, drives 5 fF} 1040 1045 0 0 0.2 0.2 {}
C {nfet.sym} 1440 0 0 0 {name=M25 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l24_0 lab=comp}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l24_1 lab=idle_b}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l24_2 lab=vssa}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l24_3 lab=vssa}
T {clears comp while idle} 1400 45 0 0 0.2 0.2 {}
C {pfet.sym} 1440 200 0 0 {name=M26 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l25_0 lab=np3}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l25_1 lab=set}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l25_2 lab=vdda}
C {devices/lab_pin.sym} 1460 200 0 0 {name=l25_3 lab=vdda}
T {nor, l=0.2 for pd leakage} 1400 245 0 0 0.2 0.2 {}
C {pfet.sym} 1440 400 0 0 {name=M27 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1460 430 0 0 {name=l26_0 lab=comp_b}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l26_1 lab=comp}
C {devices/lab_pin.sym} 1460 370 0 0 {name=l26_2 lab=np3}
C {devices/lab_pin.sym} 1460 400 0 0 {name=l26_3 lab=vdda}
T {nor, l=0.2 for pd leakage} 1400 445 0 0 0.2 0.2 {}
C {nfet.sym} 1440 600 0 0 {name=M28 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1460 570 0 0 {name=l27_0 lab=comp_b}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l27_1 lab=set}
C {devices/lab_pin.sym} 1460 630 0 0 {name=l27_2 lab=vssa}
C {devices/lab_pin.sym} 1460 600 0 0 {name=l27_3 lab=vssa}
T {minimum, drives 5 fF} 1400 645 0 0 0.2 0.2 {}
C {nfet.sym} 1440 800 0 0 {name=M29 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1460 770 0 0 {name=l28_0 lab=comp_b}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l28_1 lab=comp}
C {devices/lab_pin.sym} 1460 830 0 0 {name=l28_2 lab=vssa}
C {devices/lab_pin.sym} 1460 800 0 0 {name=l28_3 lab=vssa}
T {minimum, drives 5 fF} 1400 845 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1000 0 0 {name=M30 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1460 1030 0 0 {name=l29_0 lab=idle_top}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l29_1 lab=vssa}
C {devices/lab_pin.sym} 1460 970 0 0 {name=l29_2 lab=vdda}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l29_3 lab=vdda}
T {hv and long, under 120 nA} 1400 1045 0 0 0.2 0.2 {}
C {pfet.sym} 1800 0 0 0 {name=M31 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l30_0 lab=idle}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l30_1 lab=vssa}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l30_2 lab=idle_top}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l30_3 lab=vdda}
T {hv and long, under 120 nA} 1760 45 0 0 0.2 0.2 {}
C {nfet.sym} 1800 200 0 0 {name=M32 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l31_0 lab=idle}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l31_1 lab=inp}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l31_2 lab=vssa}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l31_3 lab=vssa}
T {outdrives the pull-up at ss_cold} 1760 245 0 0 0.2 0.2 {}
C {nfet.sym} 1800 400 0 0 {name=M33 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l32_0 lab=idle}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l32_1 lab=inn}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l32_2 lab=vssa}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l32_3 lab=vssa}
T {outdrives the pull-up at ss_cold} 1760 445 0 0 0.2 0.2 {}
C {pfet.sym} 1800 600 0 0 {name=M34 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l33_0 lab=idle_n}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l33_1 lab=idle}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l33_2 lab=vdda}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l33_3 lab=vdda}
T {minimum, l=0.2 for leakage} 1760 645 0 0 0.2 0.2 {}
C {nfet.sym} 1800 800 0 0 {name=M35 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l34_0 lab=idle_n}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l34_1 lab=idle}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l34_2 lab=vssa}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l34_3 lab=vssa}
T {minimum} 1760 845 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1000 0 0 {name=M36 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l35_0 lab=idle_b}
C {devices/lab_pin.sym} 1780 1000 0 1 {name=l35_1 lab=idle_n}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l35_2 lab=vdda}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l35_3 lab=vdda}
T {minimum, l=0.2 for leakage} 1760 1045 0 0 0.2 0.2 {}
C {nfet.sym} 2160 0 0 0 {name=M37 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l36_0 lab=idle_b}
C {devices/lab_pin.sym} 2140 0 0 1 {name=l36_1 lab=idle_n}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l36_2 lab=vssa}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l36_3 lab=vssa}
T {minimum} 2120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=lw0_0 lab=clk}
C {devices/lab_pin.sym} 0 1330 0 0 {name=lw0_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 120 1300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=lw1_0 lab=outa}
C {devices/lab_pin.sym} 120 1330 0 0 {name=lw1_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 240 1300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 240 1270 0 0 {name=lw2_0 lab=outb}
C {devices/lab_pin.sym} 240 1330 0 0 {name=lw2_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 360 1300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 0 {name=lw3_0 lab=dp}
C {devices/lab_pin.sym} 360 1330 0 0 {name=lw3_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 480 1300 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 480 1270 0 0 {name=lw4_0 lab=dn}
C {devices/lab_pin.sym} 480 1330 0 0 {name=lw4_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=lw5_0 lab=set}
C {devices/lab_pin.sym} 600 1330 0 0 {name=lw5_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 720 1300 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=lw6_0 lab=clear}
C {devices/lab_pin.sym} 720 1330 0 0 {name=lw6_1 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 1270 0 0 {name=lw7_0 lab=comp}
C {devices/lab_pin.sym} 840 1330 0 0 {name=lw7_1 lab=vssa}
T {estimated wire loads} 0 1380 0 0 0.2 0.2 {}
