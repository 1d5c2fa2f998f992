v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1560 -800 2 0 {name=p1 lab=vdda}
N -1560 -800 3640 -800 {}
C {devices/iopin.sym} -1560 760 2 0 {name=p2 lab=vssa}
N -1560 760 3640 760 {}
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
C {pfet.sym} 1940 -600 0 0 {name=M18 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum, same load both sides} 1900 -680 0 0 0.2 0.2 {}
N 1960 -600 1960 -630 {}
C {nfet.sym} 1940 -420 0 0 {name=M19 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1960 -420 1960 -390 {}
C {pfet.sym} 2220 -600 0 0 {name=M16 model=sg13_lv_pmos w=0.5u l=0.2u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 2240 -600 2240 -630 {}
C {nfet.sym} 2220 -420 0 0 {name=M17 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2240 -420 2240 -390 {}
N 1960 -630 1960 -800 {}
N 2240 -630 2240 -800 {}
N 1960 -390 1960 760 {}
N 2240 -390 2240 760 {}
N 1920 -600 1920 -420 {}
N 1960 -570 1960 -450 {}
N 2200 -600 2200 -420 {}
N 2240 -570 2240 -450 {}
N 900 -530 1280 -530 {}
N 1280 -530 1760 -530 {}
N 1760 -530 1920 -530 {}
N 200 -530 200 -740 {}
N 200 -740 1360 -740 {}
N 1360 -740 1840 -740 {}
N 1840 -740 2160 -740 {}
N 2160 -740 2160 -560 {}
N 2160 -560 2200 -560 {}
C {devices/lab_wire.sym} 2040 0 0 0 {name=l23 lab=clear}
C {devices/lab_wire.sym} 2280 -500 0 1 {name=l24 lab=set}
C {pfet.sym} 2500 -640 0 0 {name=M26 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {nor, l=0.2 for pd leakage} 2460 -720 0 0 0.2 0.2 {}
N 2520 -640 2520 -670 {}
C {pfet.sym} 2500 -500 0 0 {name=M27 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {nfet.sym} 2500 -260 0 0 {name=M29 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum, drives 5 fF} 2460 -200 0 0 0.2 0.2 {}
N 2520 -260 2520 -230 {}
C {nfet.sym} 2660 -260 0 0 {name=M28 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 2680 -260 2680 -230 {}
N 2520 -500 2610 -500 {}
C {devices/lab_pin.sym} 2610 -500 0 1 {name=l25 lab=vdda}
N 2520 -670 2520 -800 {}
N 2680 -230 2680 760 {}
N 2520 -230 2520 760 {}
N 2520 -610 2520 -530 {}
C {devices/lab_wire.sym} 2520 -580 0 1 {name=l26 lab=np3}
N 2520 -470 2520 -290 {}
N 2520 -340 2680 -340 {}
N 2680 -340 2680 -290 {}
C {devices/lab_wire.sym} 2600 -340 0 0 {name=l27 lab=comp_b}
N 2240 -500 2300 -500 {}
N 2300 -500 2400 -500 {}
N 2400 -640 2400 -160 {}
N 2400 -160 2620 -160 {}
N 2620 -160 2620 -260 {}
N 2620 -260 2640 -260 {}
N 2400 -640 2480 -640 {}
N 2440 -500 2440 -260 {}
N 2440 -260 2480 -260 {}
N 2440 -500 2480 -500 {}
C {pfet.sym} 2980 -680 0 0 {name=M20 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 3000 -680 3000 -710 {}
C {pfet.sym} 2980 -560 0 0 {name=M21 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {pfet.sym} 2980 -440 0 0 {name=M22 model=sg13_lv_pmos w=1u l=0.2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {clears comp while idle} 3040 -380 0 0 0.2 0.2 {}
C {nfet.sym} 2980 -220 0 0 {name=M25 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3000 -220 3000 -190 {}
C {nfet.sym} 3140 -220 0 0 {name=M24 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3160 -220 3160 -190 {}
C {nfet.sym} 3300 -220 0 0 {name=M23 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 3320 -220 3320 -190 {}
N 3000 -560 3090 -560 {}
C {devices/lab_pin.sym} 3090 -560 0 1 {name=l28 lab=vdda}
N 3000 -440 3090 -440 {}
C {devices/lab_pin.sym} 3090 -440 0 1 {name=l29 lab=vdda}
N 3000 -710 3000 -800 {}
N 3320 -190 3320 760 {}
N 3160 -190 3160 760 {}
N 3000 -190 3000 760 {}
N 3000 -650 3000 -590 {}
N 3000 -530 3000 -470 {}
N 3000 -410 3000 -250 {}
C {devices/lab_wire.sym} 3000 -620 0 1 {name=l30 lab=np1}
C {devices/lab_wire.sym} 3000 -500 0 1 {name=l31 lab=np2}
N 3000 -300 3160 -300 {}
N 3160 -300 3320 -300 {}
N 3160 -250 3160 -300 {}
N 3320 -250 3320 -300 {}
N 3320 -300 3400 -300 {}
N 3400 -300 3480 -300 {}
N 3480 -300 3560 -300 {}
C {devices/opin.sym} 3560 -300 0 0 {name=p32 lab=comp}
N 2840 -680 2960 -680 {}
N 2840 -680 2840 -80 {}
N 2840 -80 3260 -80 {}
N 3260 -80 3260 -220 {}
N 3260 -220 3280 -220 {}
N 2880 -560 2960 -560 {}
N 2880 -560 2880 -340 {}
N 2880 -340 2880 -120 {}
N 2880 -120 3100 -120 {}
N 3100 -120 3100 -220 {}
N 3100 -220 3120 -220 {}
N 2920 -440 2960 -440 {}
N 2920 -440 2920 -220 {}
N 2920 -220 2960 -220 {}
N 2680 -340 2880 -340 {}
N 3400 -300 3400 -40 {}
N 3400 -40 2440 -40 {}
N 2440 -40 2440 -260 {}
C {pfet.sym} 1420 240 0 0 {name=M39 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {eq rises only once outa and outb differ, weak pull-ups} 1340 185 0 0 0.2 0.2 {}
N 1440 240 1440 210 {}
C {pfet.sym} 1420 360 0 0 {name=M40 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1420 500 0 0 {name=M43 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1420 620 0 0 {name=M44 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1440 620 1440 650 {}
C {pfet.sym} 1700 240 0 1 {name=M41 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1680 240 1680 210 {}
C {pfet.sym} 1700 360 0 1 {name=M42 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1700 500 0 1 {name=M45 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {nfet.sym} 1700 620 0 1 {name=M46 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N 1680 620 1680 650 {}
N 1440 360 1680 360 {}
C {devices/lab_wire.sym} 1560 360 0 0 {name=l33 lab=vdda}
N 1440 500 1680 500 {}
C {devices/lab_wire.sym} 1560 500 0 0 {name=l34 lab=vssa}
N 1440 210 1440 -800 {}
N 1680 210 1680 -800 {}
N 1440 650 1440 760 {}
N 1680 650 1680 760 {}
N 1440 270 1440 330 {}
N 1680 270 1680 330 {}
N 1440 390 1440 470 {}
N 1680 390 1680 470 {}
N 1440 530 1440 590 {}
N 1680 530 1680 590 {}
C {devices/lab_wire.sym} 1440 560 0 1 {name=l35 lab=eq_dn1}
C {devices/lab_wire.sym} 1680 560 0 0 {name=l36 lab=eq_dn2}
C {devices/lab_wire.sym} 1440 300 0 1 {name=l37 lab=eq_up1}
C {devices/lab_wire.sym} 1680 300 0 0 {name=l38 lab=eq_up2}
N 1440 430 1680 430 {}
C {devices/lab_wire.sym} 1560 430 0 0 {name=l39 lab=eq}
N 1360 -740 1360 500 {}
N 1360 500 1400 500 {}
N 1360 240 1400 240 {}
N 1280 -530 1280 620 {}
N 1280 620 1400 620 {}
N 1760 -530 1760 500 {}
N 1760 500 1720 500 {}
N 1760 240 1720 240 {}
N 1840 -740 1840 620 {}
N 1840 620 1720 620 {}
N 1960 -480 2080 -480 {}
N 2080 -480 2080 0 {}
N 2080 0 2840 0 {}
N 2840 0 2840 -80 {}
N 2080 0 1320 0 {}
N 1320 0 1320 360 {}
N 1320 360 1400 360 {}
N 2300 -500 2300 60 {}
N 2300 60 1800 60 {}
N 1800 60 1800 360 {}
N 1800 360 1720 360 {}
N 1440 430 -1400 430 {}
N -1400 430 -1400 -230 {}
N -1400 -230 -1340 -230 {}
N -640 -20 -560 -20 {}
N -560 -20 -560 140 {}
N -560 140 2960 140 {}
N 2960 140 2960 -20 {}
N 2960 -20 2920 -20 {}
N 2920 -20 2920 -220 {}
C {devices/lab_wire.sym} -520 140 0 0 {name=l40 lab=idle_b}
C {sg13g2_pr/cap_cpara.sym} -200 -30 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
N -200 0 -200 760 {}
C {sg13g2_pr/cap_cpara.sym} -100 -240 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
N -100 -270 -100 -330 {}
N -100 -210 -100 760 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -240 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
N 1100 -270 1100 -330 {}
N 1100 -210 1100 760 {}
C {sg13g2_pr/cap_cpara.sym} 1840 680 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
N 1840 620 1840 650 {}
N 1840 710 1840 760 {}
C {sg13g2_pr/cap_cpara.sym} 1280 680 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
N 1280 620 1280 650 {}
N 1280 710 1280 760 {}
C {sg13g2_pr/cap_cpara.sym} 2400 60 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
N 2400 30 2400 0 {}
N 2400 90 2400 760 {}
C {sg13g2_pr/cap_cpara.sym} 2300 120 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
N 2300 90 2300 60 {}
N 2300 150 2300 760 {}
C {sg13g2_pr/cap_cpara.sym} 1000 490 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
N 1000 460 1000 430 {}
N 1000 520 1000 760 {}
C {sg13g2_pr/cap_cpara.sym} 3480 -240 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
N 3480 -270 3480 -300 {}
N 3480 -210 3480 760 {}
T {estimated wire loads} 3500 -190 0 0 0.2 0.2 {}
