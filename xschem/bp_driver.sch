v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=plate}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=dac}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vs}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vref}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vssa}
T {input inverters} 0 -200 0 0 0.2 0.2 {}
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
C {pfet.sym} 400 0 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=dac_n}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=dac}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {thick-oxide nmos, off in power-down} 490 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=M4 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=dac_n}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=dac}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vssa}
C {pfet.sym} 800 0 0 0 {name=M5 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=dac_p}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=dac_n}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdda}
T {long pmos, off in power-down} 890 -20 0 0 0.2 0.2 {}
C {nfet.sym} 800 100 0 0 {name=M6 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 lab=dac_p}
C {devices/lab_pin.sym} 820 130 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 lab=dac_n}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 lab=vssa}
T {break-before-make} 0 300 0 0 0.2 0.2 {}
C {pfet.sym} 0 500 0 0 {name=M7 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 530 0 0 {name=l25 lab=ref_gate}
C {devices/lab_pin.sym} 20 470 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} -20 500 0 0 {name=l27 lab=sample_n}
C {devices/lab_pin.sym} 20 500 0 0 {name=l28 lab=vdda}
T {stack of four drives one gate} 90 480 0 0 0.2 0.2 {}
C {pfet.sym} 200 500 0 0 {name=M8 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 220 530 0 0 {name=l29 lab=ref_gate}
C {devices/lab_pin.sym} 220 470 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 180 500 0 0 {name=l31 lab=dac_p}
C {devices/lab_pin.sym} 220 500 0 0 {name=l32 lab=vdda}
C {pfet.sym} 400 500 0 0 {name=M9 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 530 0 0 {name=l33 lab=ref_gate}
C {devices/lab_pin.sym} 420 470 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 380 500 0 0 {name=l35 lab=ground_off}
C {devices/lab_pin.sym} 420 500 0 0 {name=l36 lab=vdda}
C {pfet.sym} 600 500 0 0 {name=M10 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 530 0 0 {name=l37 lab=ref_gate}
C {devices/lab_pin.sym} 620 470 0 0 {name=l38 lab=vdda}
C {devices/lab_pin.sym} 580 500 0 0 {name=l39 lab=pass_gate_n}
C {devices/lab_pin.sym} 620 500 0 0 {name=l40 lab=vdda}
C {nfet.sym} 0 600 0 0 {name=M11 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 lab=ref_gate}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 lab=ref_stack1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 lab=sample_n}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 lab=vssa}
C {nfet.sym} 0 680 0 0 {name=M12 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 650 0 0 {name=l45 lab=ref_stack1}
C {devices/lab_pin.sym} 20 710 0 0 {name=l46 lab=ref_stack2}
C {devices/lab_pin.sym} -20 680 0 0 {name=l47 lab=dac_p}
C {devices/lab_pin.sym} 20 680 0 0 {name=l48 lab=vssa}
C {nfet.sym} 0 760 0 0 {name=M13 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 730 0 0 {name=l49 lab=ref_stack2}
C {devices/lab_pin.sym} 20 790 0 0 {name=l50 lab=ref_stack3}
C {devices/lab_pin.sym} -20 760 0 0 {name=l51 lab=ground_off}
C {devices/lab_pin.sym} 20 760 0 0 {name=l52 lab=vssa}
C {nfet.sym} 0 840 0 0 {name=M14 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 810 0 0 {name=l53 lab=ref_stack3}
C {devices/lab_pin.sym} 20 870 0 0 {name=l54 lab=vssa}
C {devices/lab_pin.sym} -20 840 0 0 {name=l55 lab=pass_gate_n}
C {devices/lab_pin.sym} 20 840 0 0 {name=l56 lab=vssa}
C {pfet.sym} 1000 500 0 0 {name=M15 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l57 lab=ref_on}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l58 lab=vdda}
C {devices/lab_pin.sym} 980 500 0 0 {name=l59 lab=ref_gate}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l60 lab=vdda}
T {long pmos, off in power-down} 1090 480 0 0 0.2 0.2 {}
C {nfet.sym} 1000 600 0 0 {name=M16 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l61 lab=ref_on}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l62 lab=vssa}
C {devices/lab_pin.sym} 980 600 0 0 {name=l63 lab=ref_gate}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l64 lab=vssa}
C {pfet.sym} 0 1100 0 0 {name=M17 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l65 lab=ground_gate_n}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l66 lab=vdda}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l67 lab=sample_n}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l68 lab=vdda}
T {long pmos, four off in power-down} 90 1080 0 0 0.2 0.2 {}
C {pfet.sym} 200 1100 0 0 {name=M18 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l69 lab=ground_gate_n}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l70 lab=vdda}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l71 lab=dac_n}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l72 lab=vdda}
C {pfet.sym} 400 1100 0 0 {name=M19 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l73 lab=ground_gate_n}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l74 lab=vdda}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l75 lab=ref_gate}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l76 lab=vdda}
C {pfet.sym} 600 1100 0 0 {name=M20 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l77 lab=ground_gate_n}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l78 lab=vdda}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l79 lab=pass_gate_n}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l80 lab=vdda}
C {nfet.sym} 0 1200 0 0 {name=M21 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l81 lab=ground_gate_n}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l82 lab=ground_stack1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l83 lab=sample_n}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l84 lab=vssa}
C {nfet.sym} 0 1280 0 0 {name=M22 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l85 lab=ground_stack1}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l86 lab=ground_stack2}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l87 lab=dac_n}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l88 lab=vssa}
C {nfet.sym} 0 1360 0 0 {name=M23 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l89 lab=ground_stack2}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l90 lab=ground_stack3}
C {devices/lab_pin.sym} -20 1360 0 0 {name=l91 lab=ref_gate}
C {devices/lab_pin.sym} 20 1360 0 0 {name=l92 lab=vssa}
C {nfet.sym} 0 1440 0 0 {name=M24 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l93 lab=ground_stack3}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l94 lab=vssa}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l95 lab=pass_gate_n}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l96 lab=vssa}
C {pfet.sym} 1000 1100 0 0 {name=M25 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l97 lab=ground_gate}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l98 lab=vdda}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l99 lab=ground_gate_n}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l100 lab=vdda}
T {thick-oxide nmos, off in power-down} 1090 1080 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1200 0 0 {name=M26 model=sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l101 lab=ground_gate}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l102 lab=vssa}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l103 lab=ground_gate_n}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l104 lab=vssa}
C {pfet.sym} 1400 1100 0 0 {name=M27 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l105 lab=ground_off}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l106 lab=vdda}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l107 lab=ground_gate}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l108 lab=vdda}
T {long pmos, off in power-down} 1490 1080 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1200 0 0 {name=M28 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l109 lab=ground_off}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l110 lab=vssa}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l111 lab=ground_gate}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l112 lab=vssa}
C {pfet.sym} 0 1900 0 0 {name=M29 model=sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l113 lab=pass_gate}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l114 lab=pass_stack1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l115 lab=sample_n}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l116 lab=vdda}
T {long series pmos, slow edge only at turn-on} 90 1880 0 0 0.2 0.2 {}
C {pfet.sym} 0 1820 0 0 {name=M30 model=sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l117 lab=pass_stack1}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l118 lab=pass_stack2}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l119 lab=ref_on}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l120 lab=vdda}
C {pfet.sym} 0 1740 0 0 {name=M31 model=sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l121 lab=pass_stack2}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l122 lab=vdda}
C {devices/lab_pin.sym} -20 1740 0 0 {name=l123 lab=ground_gate}
C {devices/lab_pin.sym} 20 1740 0 0 {name=l124 lab=vdda}
C {nfet.sym} 0 2000 0 0 {name=M32 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l125 lab=pass_gate}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l126 lab=vssa}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l127 lab=sample_n}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l128 lab=vssa}
C {nfet.sym} 200 2000 0 0 {name=M33 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l129 lab=pass_gate}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l130 lab=vssa}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l131 lab=ref_on}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l132 lab=vssa}
C {nfet.sym} 400 2000 0 0 {name=M34 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l133 lab=pass_gate}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l134 lab=vssa}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l135 lab=ground_gate}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l136 lab=vssa}
C {pfet.sym} 1000 1900 0 0 {name=M35 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l137 lab=pass_gate_n}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l138 lab=vdda}
C {devices/lab_pin.sym} 980 1900 0 0 {name=l139 lab=pass_gate}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l140 lab=vdda}
T {thick-oxide nmos, off in power-down} 1090 1880 0 0 0.2 0.2 {}
C {nfet.sym} 1000 2000 0 0 {name=M36 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l141 lab=pass_gate_n}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l142 lab=vssa}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l143 lab=pass_gate}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l144 lab=vssa}
T {switches} 2000 -200 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=M37 model=sg13_lv_pmos w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l145 lab=plate}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l146 lab=vref}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l147 lab=ref_gate}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l148 lab=vdda}
T {8 units settle in 2 ns} 2090 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2000 200 0 0 {name=M38 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l149 lab=plate}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l150 lab=vssa}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l151 lab=ground_gate}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l152 lab=vssa}
T {8 units settle in 2 ns} 2090 180 0 0 0.2 0.2 {}
C {nfet.sym} 2000 400 0 0 {name=M39 model=sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l153 lab=plate}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l154 lab=vs}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l155 lab=pass_gate}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l156 lab=vssa}
T {long channel, lower threshold near 0.6 V} 2090 380 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=M40 model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l157 lab=plate}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l158 lab=vs}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l159 lab=pass_gate_n}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l160 lab=vdda}
T {carries the path above 0.65 V} 2090 580 0 0 0.2 0.2 {}
