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
T {sample delay chain} 0 -200 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=pass_gate_n}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=sample}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {minimum size, on in power-down} 90 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 100 0 0 {name=M2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=pass_gate_n}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vssa}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=sample}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vssa}
T {thick-oxide nmos, off in power-down} 90 80 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=pass_gate}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l10 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=pass_gate_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdda}
T {0.3 um pmos, off in power-down} 490 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 100 0 0 {name=M4 model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=pass_gate}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=vssa}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=pass_gate_n}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vssa}
T {wide, opens the vs nmos fast} 490 80 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=M5 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=enable}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=pass_gate}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdda}
T {long pmos, slow rise and low trip point} 890 -20 0 0 0.2 0.2 {}
C {nfet.sym} 800 100 0 0 {name=M6 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 820 70 0 0 {name=l21 lab=enable}
C {devices/lab_pin.sym} 820 130 0 0 {name=l22 lab=vssa}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 lab=pass_gate}
C {devices/lab_pin.sym} 820 100 0 0 {name=l24 lab=vssa}
T {wide thick-oxide nmos opens vref early} 890 80 0 0 0.2 0.2 {}
T {vref and vssa wait for enable, which rises only after pass_gate is low.} 0 250 0 0 0.2 0.2 {}
T {the top plates open 31 ns before sample falls, so a later overlap of} 0 280 0 0 0.2 0.2 {}
T {bottom-plate switches moves no charge that sets the code. it only kicks vin and vref.} 0 310 0 0 0.2 0.2 {}
T {vref switch gate, pulled down into pass_gate to avoid a fight with the hold pmos while sampling} 0 400 0 0 0.2 0.2 {}
C {pfet.sym} 0 600 0 0 {name=M7 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 630 0 0 {name=l25 lab=ref_gate}
C {devices/lab_pin.sym} 20 570 0 0 {name=l26 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l27 lab=dac}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 lab=vdda}
T {wide, vref opens before vssa closes} 90 580 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=M8 model=sg13_hv_nmos w=0.3u l=0.9u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 670 0 0 {name=l29 lab=ref_gate}
C {devices/lab_pin.sym} 20 730 0 0 {name=l30 lab=pass_gate}
C {devices/lab_pin.sym} -20 700 0 0 {name=l31 lab=dac}
C {devices/lab_pin.sym} 20 700 0 0 {name=l32 lab=vssa}
T {long thick-oxide nmos, slower than vssa opening} 90 680 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=M9 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 420 630 0 0 {name=l33 lab=ref_gate}
C {devices/lab_pin.sym} 420 570 0 0 {name=l34 lab=vdda}
C {devices/lab_pin.sym} 380 600 0 0 {name=l35 lab=enable}
C {devices/lab_pin.sym} 420 600 0 0 {name=l36 lab=vdda}
T {wide, holds vref open until enable rises} 490 580 0 0 0.2 0.2 {}
T {vssa switch gate, pulled up from enable} 0 900 0 0 0.2 0.2 {}
C {pfet.sym} 0 1100 0 0 {name=M10 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l37 lab=ground_gate}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l38 lab=enable}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l39 lab=dac}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l40 lab=vdda}
T {long pmos, vssa closes after vref opens} 90 1080 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=M11 model=sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l41 lab=ground_gate}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l42 lab=vssa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l43 lab=dac}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l44 lab=vssa}
T {wide thick-oxide nmos, vssa opens first} 90 1180 0 0 0.2 0.2 {}
C {nfet.sym} 400 1200 0 0 {name=M12 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l45 lab=ground_gate}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l46 lab=vssa}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l47 lab=pass_gate}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l48 lab=vssa}
T {thick-oxide nmos, off in power-down} 490 1180 0 0 0.2 0.2 {}
T {switches} 2000 -200 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=M13 model=sg13_lv_pmos w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l49 lab=plate}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l50 lab=vref}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l51 lab=ref_gate}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l52 lab=vdda}
T {8 units settle in 2 ns} 2090 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2000 200 0 0 {name=M14 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l53 lab=plate}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l54 lab=vssa}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l55 lab=ground_gate}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l56 lab=vssa}
T {8 units settle in 2 ns} 2090 180 0 0 0.2 0.2 {}
C {nfet.sym} 2000 400 0 0 {name=M15 model=sg13_lv_nmos w=3u l=0.5u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l57 lab=plate}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l58 lab=vs}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l59 lab=pass_gate}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l60 lab=vssa}
T {long channel, lower threshold near 0.6 V} 2090 380 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=M16 model=sg13_lv_pmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l61 lab=plate}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l62 lab=vs}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l63 lab=pass_gate_n}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l64 lab=vdda}
T {carries the path above 0.65 V} 2090 580 0 0 0.2 0.2 {}
