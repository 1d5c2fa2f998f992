v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1560 -800 2 0 {name=p1 lab=vdda}
N -1560 -800 3840 -800 {}
C {devices/iopin.sym} -1560 760 2 0 {name=p2 lab=vssa}
N -1560 760 3840 760 {}
C {devices/ipin.sym} -1560 -280 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1560 -180 0 0 {name=p4 lab=inn}
C {nfet.sym} -1320 -230 0 0 {name=M38 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {equaliser, under 5 mV left at ss_cold} -1480 -140 0 0 0.2 0.2 {}
N -1560 -280 -1300 -280 {}
N -1300 -260 -1300 -280 {}
N -1560 -180 -1300 -180 {}
N -1300 -200 -1300 -180 {}
N -1300 -230 -1210 -230 {}
C {devices/lab_pin.sym} -1210 -230 0 1 {name=l5 lab=vssa}
C {pfet.sym} -1100 -640 0 0 {name=M30 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {hv and long, under 120 nA} -1240 -420 0 0 0.2 0.2 {}
N -1080 -640 -1080 -670 {}
C {pfet.sym} -1100 -500 0 0 {name=M31 model=sg13_hv_pmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1080 -500 -990 -500 {}
C {devices/lab_pin.sym} -990 -500 0 1 {name=l6 lab=vdda}
N -1080 -670 -1080 -800 {}
N -1080 -610 -1080 -530 {}
C {devices/lab_wire.sym} -1080 -540 0 1 {name=l7 lab=idle_top}
N -1120 -640 -1120 -500 {}
N -1120 -570 -1180 -570 {}
C {devices/lab_pin.sym} -1180 -570 0 0 {name=l8 lab=vssa}
C {nfet.sym} -1220 40 0 0 {name=M32 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {outdrives the pull-up at ss_cold} -1360 100 0 0 0.2 0.2 {}
N -1200 40 -1200 70 {}
C {nfet.sym} -940 40 0 1 {name=M33 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -960 40 -960 70 {}
N -1200 70 -1200 760 {}
N -960 70 -960 760 {}
N -1240 40 -1240 -280 {}
N -920 40 -920 -180 {}
N -1200 10 -1200 -40 {}
N -1200 -40 -960 -40 {}
N -960 -40 -960 10 {}
N -1080 -470 -1080 -40 {}
C {devices/lab_wire.sym} -1040 -40 0 1 {name=l9 lab=idle}
C {pfet.sym} -800 -100 0 0 {name=M34 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum, l=0.2 for leakage} -840 -170 0 0 0.2 0.2 {}
N -780 -100 -780 -130 {}
C {nfet.sym} -800 60 0 0 {name=M35 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
T {minimum} -840 110 0 0 0.2 0.2 {}
N -780 60 -780 90 {}
C {pfet.sym} -660 -100 0 0 {name=M36 model=sg13_lv_pmos w=0.3u l=0.2u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -640 -100 -640 -130 {}
C {nfet.sym} -660 60 0 0 {name=M37 model=sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
N -640 60 -640 90 {}
N -780 -130 -780 -800 {}
N -640 -130 -640 -800 {}
N -780 90 -780 760 {}
N -640 90 -640 760 {}
N -820 -100 -820 60 {}
N -780 -70 -780 30 {}
N -680 -100 -680 60 {}
N -640 -70 -640 30 {}
N -1080 -40 -1080 0 {}
N -1080 0 -820 0 {}
N -780 -20 -680 -20 {}
C {devices/lab_wire.sym} -740 -20 0 0 {name=l10 lab=idle_n}
C {pfet.sym} -500 -640 0 0 {name=M1 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {clock buffer, minimum} -560 -420 0 0 0.2 0.2 {}
N -480 -640 -480 -670 {}
C {nfet.sym} -500 -500 0 0 {name=M2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -480 -500 -480 -470 {}
C {pfet.sym} -360 -640 0 0 {name=M3 model=sg13_lv_pmos w=2u l=0.2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {l=0.2 cuts pd leakage} -360 -710 0 0 0.2 0.2 {}
N -340 -640 -340 -670 {}
C {nfet.sym} -360 -500 0 0 {name=M4 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {sized for tail and resets} -360 -450 0 0 0.2 0.2 {}
N -340 -500 -340 -470 {}
N -480 -670 -480 -800 {}
N -340 -670 -340 -800 {}
N -480 -470 -480 760 {}
N -340 -470 -340 760 {}
N -520 -640 -520 -500 {}
N -480 -610 -480 -530 {}
N -380 -640 -380 -500 {}
N -340 -610 -340 -530 {}
C {devices/ipin.sym} -1560 -740 0 0 {name=p11 lab=comp_clk}
N -1560 -740 -520 -740 {}
N -520 -740 -520 -640 {}
N -480 -570 -380 -570 {}
C {devices/lab_wire.sym} -420 -570 0 0 {name=l12 lab=clk_n}
C {pfet.sym} 320 -560 0 1 {name=M10 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {minimum length, fast regeneration} 360 -650 0 0 0.2 0.2 {}
N 300 -560 300 -590 {}
C {pfet.sym} 680 -560 0 0 {name=M11 model=sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 700 -560 700 -590 {}
C {pfet.sym} 80 -560 0 0 {name=M12 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum, resets in 1 ns} 40 -650 0 0 0.2 0.2 {}
N 100 -560 100 -590 {}
C {pfet.sym} 920 -560 0 1 {name=M13 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 900 -560 900 -590 {}
C {nfet.sym} 320 -420 0 1 {name=M8 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 680 -420 0 0 {name=M9 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} -120 -360 0 0 {name=M14 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -100 -360 -100 -390 {}
C {pfet.sym} 1120 -360 0 1 {name=M15 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1100 -360 1100 -390 {}
C {nfet.sym} 280 -280 0 0 {name=M6 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {long for low vth at ss_cold} 410 -210 0 0 0.2 0.2 {}
C {nfet.sym} 720 -280 0 1 {name=M7 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {nfet.sym} 480 -140 0 0 {name=M5 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {2 um, 3.6 ns decision at ss_cold} 540 -100 0 0 0.2 0.2 {}
N 500 -140 500 -110 {}
N 300 -590 300 -800 {}
N 700 -590 700 -800 {}
N 100 -590 100 -800 {}
N 900 -590 900 -800 {}
N -100 -390 -100 -800 {}
N 1100 -390 1100 -800 {}
N 500 -110 500 760 {}
N 300 -420 210 -420 {}
C {devices/lab_pin.sym} 210 -420 0 0 {name=l13 lab=vssa}
N 700 -420 790 -420 {}
C {devices/lab_pin.sym} 790 -420 0 1 {name=l14 lab=vssa}
N 300 -280 390 -280 {}
C {devices/lab_pin.sym} 390 -280 0 1 {name=l15 lab=vssa}
N 700 -280 610 -280 {}
C {devices/lab_pin.sym} 610 -280 0 0 {name=l16 lab=vssa}
N 100 -530 300 -530 {}
N 300 -530 300 -450 {}
N 900 -530 700 -530 {}
N 700 -530 700 -450 {}
N 340 -560 340 -420 {}
N 660 -560 660 -420 {}
N 340 -480 700 -480 {}
N 660 -500 300 -500 {}
C {devices/lab_wire.sym} 240 -530 0 0 {name=l17 lab=outa}
C {devices/lab_wire.sym} 760 -530 0 1 {name=l18 lab=outb}
N 300 -390 300 -310 {}
N 700 -390 700 -310 {}
N -100 -330 300 -330 {}
N 1100 -330 700 -330 {}
C {devices/lab_wire.sym} 100 -330 0 0 {name=l19 lab=dp}
C {devices/lab_wire.sym} 900 -330 0 1 {name=l20 lab=dn}
N 300 -250 700 -250 {}
N 500 -170 500 -250 {}
C {devices/lab_wire.sym} 400 -250 0 0 {name=l21 lab=tail}
N -1300 -280 260 -280 {}
N -1300 -180 800 -180 {}
N 800 -180 800 -280 {}
N 800 -280 740 -280 {}
N -340 -570 -200 -570 {}
N -200 -570 -200 -60 {}
N -200 -60 1200 -60 {}
N 1200 -60 1200 -560 {}
N 1200 -560 940 -560 {}
N -200 -560 60 -560 {}
N -200 -360 -140 -360 {}
N -200 -140 460 -140 {}
N 1200 -360 1140 -360 {}
C {devices/lab_wire.sym} -140 -60 0 1 {name=l22 lab=clk}
C {pfet.sym} 2140 -600 0 0 {name=M18 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum, same load both sides} 2100 -680 0 0 0.2 0.2 {}
N 2160 -600 2160 -630 {}
C {nfet.sym} 2140 -420 0 0 {name=M19 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2160 -420 2160 -390 {}
C {pfet.sym} 2420 -600 0 0 {name=M16 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 2440 -600 2440 -630 {}
C {nfet.sym} 2420 -420 0 0 {name=M17 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2440 -420 2440 -390 {}
N 2160 -630 2160 -800 {}
N 2440 -630 2440 -800 {}
N 2160 -390 2160 760 {}
N 2440 -390 2440 760 {}
N 2120 -600 2120 -420 {}
N 2160 -570 2160 -450 {}
N 2400 -600 2400 -420 {}
N 2440 -570 2440 -450 {}
N 900 -530 1260 -530 {}
N 1260 -530 1900 -530 {}
N 1900 -530 2120 -530 {}
N 200 -530 200 -740 {}
N 200 -740 1340 -740 {}
N 1340 -740 1980 -740 {}
N 1980 -740 2360 -740 {}
N 2360 -740 2360 -560 {}
N 2360 -560 2400 -560 {}
C {devices/lab_wire.sym} 2240 0 0 0 {name=l23 lab=clear}
C {devices/lab_wire.sym} 2480 -500 0 1 {name=l24 lab=set}
C {pfet.sym} 2700 -640 0 0 {name=M26 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {nor, l=0.2 for pd leakage} 2660 -720 0 0 0.2 0.2 {}
N 2720 -640 2720 -670 {}
C {pfet.sym} 2700 -500 0 0 {name=M27 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 2700 -260 0 0 {name=M29 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum, drives 5 fF} 2660 -200 0 0 0.2 0.2 {}
N 2720 -260 2720 -230 {}
C {nfet.sym} 2860 -260 0 0 {name=M28 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2880 -260 2880 -230 {}
N 2720 -500 2810 -500 {}
C {devices/lab_pin.sym} 2810 -500 0 1 {name=l25 lab=vdda}
N 2720 -670 2720 -800 {}
N 2880 -230 2880 760 {}
N 2720 -230 2720 760 {}
N 2720 -610 2720 -530 {}
C {devices/lab_wire.sym} 2720 -580 0 1 {name=l26 lab=np3}
N 2720 -470 2720 -290 {}
N 2720 -340 2880 -340 {}
N 2880 -340 2880 -290 {}
C {devices/lab_wire.sym} 2800 -340 0 0 {name=l27 lab=comp_b}
N 2440 -500 2500 -500 {}
N 2500 -500 2600 -500 {}
N 2600 -640 2600 -160 {}
N 2600 -160 2820 -160 {}
N 2820 -160 2820 -260 {}
N 2820 -260 2840 -260 {}
N 2600 -640 2680 -640 {}
N 2640 -500 2640 -260 {}
N 2640 -260 2680 -260 {}
N 2640 -500 2680 -500 {}
C {pfet.sym} 3180 -680 0 0 {name=M20 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 3200 -680 3200 -710 {}
C {pfet.sym} 3180 -560 0 0 {name=M21 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 3180 -440 0 0 {name=M22 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {clears comp while idle} 3240 -380 0 0 0.2 0.2 {}
C {nfet.sym} 3180 -220 0 0 {name=M25 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3200 -220 3200 -190 {}
C {nfet.sym} 3340 -220 0 0 {name=M24 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3360 -220 3360 -190 {}
C {nfet.sym} 3500 -220 0 0 {name=M23 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3520 -220 3520 -190 {}
N 3200 -560 3290 -560 {}
C {devices/lab_pin.sym} 3290 -560 0 1 {name=l28 lab=vdda}
N 3200 -440 3290 -440 {}
C {devices/lab_pin.sym} 3290 -440 0 1 {name=l29 lab=vdda}
N 3200 -710 3200 -800 {}
N 3520 -190 3520 760 {}
N 3360 -190 3360 760 {}
N 3200 -190 3200 760 {}
N 3200 -650 3200 -590 {}
N 3200 -530 3200 -470 {}
N 3200 -410 3200 -250 {}
C {devices/lab_wire.sym} 3200 -620 0 1 {name=l30 lab=np1}
C {devices/lab_wire.sym} 3200 -500 0 1 {name=l31 lab=np2}
N 3200 -300 3360 -300 {}
N 3360 -300 3520 -300 {}
N 3360 -250 3360 -300 {}
N 3520 -250 3520 -300 {}
N 3520 -300 3600 -300 {}
N 3600 -300 3680 -300 {}
N 3680 -300 3760 -300 {}
C {devices/opin.sym} 3760 -300 0 0 {name=p32 lab=comp}
N 3040 -680 3160 -680 {}
N 3040 -680 3040 -80 {}
N 3040 -80 3460 -80 {}
N 3460 -80 3460 -220 {}
N 3460 -220 3480 -220 {}
N 3080 -560 3160 -560 {}
N 3080 -560 3080 -340 {}
N 3080 -340 3080 -120 {}
N 3080 -120 3300 -120 {}
N 3300 -120 3300 -220 {}
N 3300 -220 3320 -220 {}
N 3120 -440 3160 -440 {}
N 3120 -440 3120 -220 {}
N 3120 -220 3160 -220 {}
N 2880 -340 3080 -340 {}
N 3600 -300 3600 -40 {}
N 3600 -40 2640 -40 {}
N 2640 -40 2640 -260 {}
C {pfet.sym} 1400 240 0 0 {name=M39 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {eq rises only once outa and outb differ, weak pull-ups} 1360 185 0 0 0.2 0.2 {}
N 1420 240 1420 210 {}
C {pfet.sym} 1400 360 0 0 {name=M40 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1400 500 0 0 {name=M43 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1400 620 0 0 {name=M44 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1420 620 1420 650 {}
C {pfet.sym} 1840 240 0 1 {name=M41 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1820 240 1820 210 {}
C {pfet.sym} 1840 360 0 1 {name=M42 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1840 500 0 1 {name=M45 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1840 620 0 1 {name=M46 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1820 620 1820 650 {}
N 1420 360 1820 360 {}
C {devices/lab_wire.sym} 1620 360 0 0 {name=l33 lab=vdda}
N 1420 500 1820 500 {}
C {devices/lab_wire.sym} 1620 500 0 0 {name=l34 lab=vssa}
N 1420 210 1420 -800 {}
N 1820 210 1820 -800 {}
N 1420 650 1420 760 {}
N 1820 650 1820 760 {}
N 1420 270 1420 330 {}
N 1820 270 1820 330 {}
N 1420 390 1420 470 {}
N 1820 390 1820 470 {}
N 1420 530 1420 590 {}
N 1820 530 1820 590 {}
N 1420 430 1820 430 {}
C {devices/lab_wire.sym} 1620 430 0 0 {name=l35 lab=eq}
N 1340 -740 1340 500 {}
N 1340 500 1380 500 {}
N 1340 240 1380 240 {}
N 1260 -530 1260 620 {}
N 1260 620 1380 620 {}
N 1900 -530 1900 500 {}
N 1900 500 1860 500 {}
N 1900 240 1860 240 {}
N 1980 -740 1980 620 {}
N 1980 620 1860 620 {}
N 2160 -480 2280 -480 {}
N 2280 -480 2280 0 {}
N 2280 0 3040 0 {}
N 3040 0 3040 -80 {}
N 2280 0 1300 0 {}
N 1300 0 1300 360 {}
N 1300 360 1380 360 {}
N 2500 -500 2500 60 {}
N 2500 60 1940 60 {}
N 1940 60 1940 360 {}
N 1940 360 1860 360 {}
N 1420 430 -1400 430 {}
N -1400 430 -1400 -230 {}
N -1400 -230 -1340 -230 {}
N -640 -20 -560 -20 {}
N -560 -20 -560 140 {}
N -560 140 3160 140 {}
N 3160 140 3160 -20 {}
N 3160 -20 3120 -20 {}
N 3120 -20 3120 -220 {}
C {devices/lab_wire.sym} -520 140 0 0 {name=l36 lab=idle_b}
C {sg13g2_pr/cap_cpara.sym} -200 -30 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
N -200 0 -200 760 {}
C {sg13g2_pr/cap_cpara.sym} -100 -240 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
N -100 -270 -100 -330 {}
N -100 -210 -100 760 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -240 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
N 1100 -270 1100 -330 {}
N 1100 -210 1100 760 {}
C {sg13g2_pr/cap_cpara.sym} 1980 680 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
N 1980 620 1980 650 {}
N 1980 710 1980 760 {}
C {sg13g2_pr/cap_cpara.sym} 1260 680 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
N 1260 620 1260 650 {}
N 1260 710 1260 760 {}
C {sg13g2_pr/cap_cpara.sym} 2540 60 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
N 2540 30 2540 0 {}
N 2540 90 2540 760 {}
C {sg13g2_pr/cap_cpara.sym} 2500 120 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
N 2500 90 2500 60 {}
N 2500 150 2500 760 {}
C {sg13g2_pr/cap_cpara.sym} 1000 490 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
N 1000 460 1000 430 {}
N 1000 520 1000 760 {}
C {sg13g2_pr/cap_cpara.sym} 1560 310 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
N 1420 280 1560 280 {}
N 1560 340 1560 360 {}
C {sg13g2_pr/cap_cpara.sym} 1680 310 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
N 1820 280 1680 280 {}
N 1680 340 1680 360 {}
C {sg13g2_pr/cap_cpara.sym} 1560 540 2 0 {name=C12 model=cparasitic C=0.5f spiceprefix=X}
N 1420 570 1560 570 {}
N 1560 510 1560 500 {}
C {sg13g2_pr/cap_cpara.sym} 1680 540 2 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
N 1820 570 1680 570 {}
N 1680 510 1680 500 {}
C {devices/lab_wire.sym} 1480 280 0 0 {name=l37 lab=eq_up1}
C {devices/lab_wire.sym} 1760 280 0 1 {name=l38 lab=eq_up2}
C {devices/lab_wire.sym} 1480 570 0 0 {name=l39 lab=eq_dn1}
C {devices/lab_wire.sym} 1760 570 0 1 {name=l40 lab=eq_dn2}
C {sg13g2_pr/cap_cpara.sym} 3680 -240 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
N 3680 -270 3680 -300 {}
N 3680 -210 3680 760 {}
T {estimated wire loads} 3700 -190 0 0 0.2 0.2 {}
