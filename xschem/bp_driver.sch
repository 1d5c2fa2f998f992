v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 760 -300 0 0 {name=p1 lab=plate}
C {devices/ipin.sym} -2100 140 0 0 {name=p8 lab=pd}
C {devices/lab_pin.sym} -440 140 0 0 {name=l18 lab=pd_late}
C {devices/ipin.sym} -440 -80 0 0 {name=p2 lab=dac}
C {devices/ipin.sym} -1500 -320 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} 760 0 0 0 {name=p4 lab=vs}
C {devices/param.sym} 300 620 0 0 {name=s1 value="units=1"}
T {units is the plate's size in unit capacitors. every switch and gate driver is units copies of the unit driver,
so each plate leaves vs and settles with the same delay and time constant} 300 660 0 0 0.2 0.2 {}
C {devices/iopin.sym} 150 -480 2 0 {name=p5 lab=vref}
C {devices/iopin.sym} -2100 -600 2 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -2100 500 2 0 {name=p7 lab=vssa}
N -2100 -600 360 -600 {}
N -2100 500 320 500 {}
T {sample delay chain} -1320 -680 0 0 0.3 0.3 {}
T {vref gate} -500 -680 0 0 0.3 0.3 {}
T {switches} 300 -680 0 0 0.3 0.3 {}
N -1500 -320 -1320 -320 {}
C {pfet.sym} -1300 -400 0 0 {name=M1 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {minimum,
on in power-down} -1270 -560 0 0 0.2 0.2 {}
N -1280 -400 -1280 -430 {}
N -1280 -430 -1280 -600 {}
C {nfet.sym} -1300 -240 0 0 {name=M2 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {thick oxide,
off in power-down} -1270 -160 0 0 0.2 0.2 {}
N -1280 -240 -1280 -210 {}
N -1280 -210 -1280 500 {}
N -1280 -370 -1280 -270 {}
N -1320 -400 -1320 -240 {}
N -1280 -320 -1020 -320 {}
C {devices/lab_wire.sym} -1150 -320 0 0 {name=l1 lab=pass_gate_n}
C {pfet.sym} -1000 -400 0 0 {name=M3 model=sg13_lv_pmos w=0.3u l=0.3u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {0.3 um long,
off in power-down} -970 -560 0 0 0.2 0.2 {}
N -980 -400 -980 -430 {}
N -980 -430 -980 -600 {}
C {nfet.sym} -1000 -240 0 0 {name=M4 model=sg13_lv_nmos w=0.6u l=0.13u ng=1 m=\{units\} as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {wide, opens
the vs nmos fast} -970 -160 0 0 0.2 0.2 {}
N -980 -240 -980 -210 {}
N -980 -210 -980 500 {}
N -980 -370 -980 -270 {}
N -1020 -400 -1020 -240 {}
N -980 -320 -720 -320 {}
C {devices/lab_wire.sym} -850 -320 0 0 {name=l2 lab=pass_gate}
C {pfet.sym} -700 -400 0 0 {name=M5 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {long, slow rise
and low trip point} -670 -560 0 0 0.2 0.2 {}
N -680 -400 -680 -430 {}
N -680 -430 -680 -600 {}
C {nfet.sym} -700 -240 0 0 {name=M6 model=sg13_hv_nmos w=1u l=0.45u ng=1 m=\{units\} as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {wide, thick
oxide, opens
vref early} -670 -160 0 0 0.2 0.2 {}
N -680 -240 -680 -210 {}
N -680 -210 -680 500 {}
N -680 -370 -680 -270 {}
N -720 -400 -720 -240 {}
N -680 -320 -560 -320 {}
C {devices/lab_wire.sym} -620 -320 0 0 {name=l3 lab=enable}
N -560 -320 -560 -400 {}
N -560 -400 -520 -400 {}
C {pfet.sym} -500 -400 0 0 {name=M9 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=\{units\} as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {wide, holds the vref
switch open until
enable rises} -470 -560 0 0 0.2 0.2 {}
N -480 -400 -480 -430 {}
N -480 -430 -480 -600 {}
N -480 -370 -480 -340 {}
N -480 -340 -280 -340 {}
C {pfet.sym} -300 -400 0 0 {name=M7 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 m=\{units\} as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {wide, vref opens
before vssa closes} -270 -560 0 0 0.2 0.2 {}
N -280 -400 -280 -430 {}
N -280 -430 -280 -600 {}
N -280 -370 -280 -270 {}
C {nfet.sym} -300 -240 0 0 {name=M8 model=sg13_hv_nmos w=0.3u l=0.9u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {long thick oxide, slower
than the vssa opening} -100 -300 0 0 0.2 0.2 {}
N -280 -240 -180 -240 {}
C {devices/lab_pin.sym} -180 -240 0 1 {name=l4 lab=vssa}
N -280 -210 -280 -180 {}
N -280 -180 -60 -180 {}
N -60 -180 -60 260 {}
N -320 -400 -320 -240 {}
N -320 -240 -320 100 {}
N -320 100 -320 260 {}
N -440 -80 -320 -80 {}
N -280 -320 220 -320 {}
C {devices/lab_wire.sym} 0 -320 0 0 {name=l6 lab=ref_gate}
T {vssa gate} -540 -50 0 0 0.3 0.3 {}
C {pfet.sym} -300 100 0 0 {name=M10 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {long, vssa closes
after vref opens} -530 180 0 0 0.2 0.2 {}
N -560 -320 -560 20 {}
N -560 20 -450 20 {}
C {pfet.sym} -420 40 3 0 {name=M17 model=sg13_lv_pmos w=0.6u l=0.3u ng=1 m=\{units\} as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {0.3 um long, off
in power-down} -400 70 0 0 0.2 0.2 {}
N -420 20 -420 -20 {}
C {devices/lab_pin.sym} -420 -20 3 0 {name=l15 lab=vdda}
N -390 20 -280 20 {}
N -440 140 -420 140 {}
N -420 140 -420 60 {}
N -280 20 -280 70 {}
N -280 100 -180 100 {}
C {devices/lab_pin.sym} -180 100 0 1 {name=l8 lab=vdda}
N -280 130 -280 230 {}
C {nfet.sym} -300 260 0 0 {name=M11 model=sg13_hv_nmos w=0.6u l=0.45u ng=1 m=\{units\} as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {wide thick oxide,
vssa opens first} -430 330 0 0 0.2 0.2 {}
N -280 260 -280 290 {}
N -280 290 -280 500 {}
C {nfet.sym} 140 260 0 0 {name=M18 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {thick oxide, holds the
sampled plate afloat in
power-down} 170 330 0 0 0.2 0.2 {}
N 160 230 160 180 {}
N 160 260 160 290 {}
N 160 290 160 500 {}
N 120 260 100 260 {}
C {devices/lab_pin.sym} 100 260 0 0 {name=l16 lab=pd_late}
C {nfet.sym} 0 260 0 0 {name=M12 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=\{units\} as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {thick oxide,
off in power-down} 30 330 0 0 0.2 0.2 {}
N -60 260 -20 260 {}
N -60 260 -60 420 {}
N -60 420 -790 420 {}
N -790 420 -790 -320 {}
N 20 260 20 290 {}
N 20 290 20 500 {}
N 20 230 20 180 {}
N -280 180 20 180 {}
N 20 180 240 180 {}
C {devices/lab_wire.sym} 100 180 0 0 {name=l10 lab=ground_gate}
N 220 -320 220 -400 {}
N 220 -400 280 -400 {}
C {pfet.sym} 300 -400 0 0 {name=M13 model=sg13_lv_pmos w=2u l=0.3u ng=1 m=\{units\} as=0.68p ad=0.68p ps=4.68u pd=4.68u}
T {vref and vssa switches,
scaled with the plate} 410 -445 0 0 0.2 0.2 {}
N 150 -480 320 -480 {}
N 320 -480 320 -430 {}
N 320 -400 360 -400 {}
N 360 -400 360 -600 {}
N 320 -370 320 -230 {}
N 240 180 240 -200 {}
N 240 -200 280 -200 {}
C {nfet.sym} 300 -200 0 0 {name=M14 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=\{units\} as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 320 -200 320 -170 {}
N 320 -170 320 500 {}
N 320 -300 470 -300 {}
N 470 -300 760 -300 {}
N 470 -300 470 -100 {}
N 470 -100 470 100 {}
N 470 -100 520 -100 {}
N 470 100 520 100 {}
C {nfet.sym} 550 -120 3 1 {name=M15 model=sg13_lv_nmos w=\{units*5u\} l=0.5u ng=\{units\} m=1 as=\{units*1.7p\} ad=\{units*1.7p\} ps=\{units*10u+0.68u\} pd=\{units*10u+0.68u\}}
T {5 um a unit of its plate, long channel,
lower threshold near 0.6 V} 600 -260 0 0 0.2 0.2 {}
N 550 -140 550 -200 {}
C {devices/lab_pin.sym} 550 -200 0 1 {name=l11 lab=pass_gate}
N 550 -100 550 -20 {}
C {devices/lab_pin.sym} 550 -20 0 0 {name=l12 lab=vssa}
C {pfet.sym} 550 120 1 1 {name=M16 model=sg13_lv_pmos w=\{units*5u\} l=0.2u ng=\{units\} m=1 as=\{units*1.7p\} ad=\{units*1.7p\} ps=\{units*10u+0.68u\} pd=\{units*10u+0.68u\}}
T {5 um a unit, carries the path above 0.65 V,
0.2 um for a lower threshold} 600 230 0 0 0.2 0.2 {}
N 550 140 550 200 {}
C {devices/lab_pin.sym} 550 200 0 1 {name=l13 lab=pass_gate_n}
N 550 100 550 20 {}
C {devices/lab_pin.sym} 550 20 0 0 {name=l14 lab=vdda}
N 580 -100 630 -100 {}
N 630 -100 630 100 {}
N 580 100 630 100 {}
N 630 0 760 0 {}
T {vref and vssa wait for enable, which rises only after pass_gate is low. the top plates open 31 ns before sample falls,
so a later overlap of the bottom-plate switches moves no charge that sets the code and only kicks vin and vref.
ref_gate is pulled down into pass_gate rather than vssa, so it does not fight the hold pmos while sampling.} -1500 560 0 0 0.2 0.2 {}
T {power-down delay} -2000 -680 0 0 0.3 0.3 {}
N -2100 140 -1920 140 {}
C {pfet.sym} -1900 60 0 0 {name=M19 model=sg13_lv_pmos w=0.3u l=1u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {long, off in power-down,
ends the delay at once
on a release} -2060 -120 0 0 0.2 0.2 {}
N -1880 60 -1880 30 {}
N -1880 30 -1880 -600 {}
C {nfet.sym} -1900 220 0 0 {name=M20 model=sg13_hv_nmos w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {weak, long thick oxide: the plates
float only once vcm and the top
plates have reached vssa} -2080 340 0 0 0.2 0.2 {}
N -1880 220 -1880 250 {}
N -1880 250 -1880 500 {}
N -1920 60 -1920 140 {}
N -1920 140 -1920 220 {}
N -1880 90 -1880 140 {}
N -1880 140 -1880 190 {}
N -1880 140 -1760 140 {}
N -1760 140 -1620 140 {}
C {devices/lab_wire.sym} -1820 140 0 0 {name=l19 lab=hold_n}
N -1760 140 -1760 300 {}
C {nfet.sym} -1740 300 0 0 {name=M21 model=sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {gate capacitance of the delay,
thick oxide, which passes no
gate current} -1700 340 0 0 0.2 0.2 {}
N -1720 270 -1720 300 {}
N -1720 300 -1720 330 {}
N -1720 330 -1720 500 {}
C {pfet.sym} -1600 60 0 0 {name=M22 model=sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -1580 60 -1580 30 {}
N -1580 30 -1580 -600 {}
C {nfet.sym} -1600 220 0 0 {name=M23 model=sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {thick oxide,
off in power-down} -1570 290 0 0 0.2 0.2 {}
N -1580 220 -1580 250 {}
N -1580 250 -1580 500 {}
N -1620 60 -1620 140 {}
N -1620 140 -1620 220 {}
N -1580 90 -1580 140 {}
N -1580 140 -1580 190 {}
N -1580 140 -1460 140 {}
C {devices/lab_pin.sym} -1460 140 0 1 {name=l17 lab=pd_late}
