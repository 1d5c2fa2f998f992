v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -80 -200 0 0 {name=p1 lab=vx}
C {devices/iopin.sym} 1680 -200 0 1 {name=p2 lab=vl}
C {devices/iopin.sym} 440 60 0 0 {name=p3 lab=vn}
C {devices/iopin.sym} 40 -20 1 0 {name=p4 lab=bm3}
C {devices/iopin.sym} 160 -20 1 0 {name=p5 lab=bm2}
C {devices/iopin.sym} 280 -20 1 0 {name=p6 lab=bm1}
C {devices/iopin.sym} 400 -20 1 0 {name=p7 lab=bm0}
C {devices/iopin.sym} 520 -20 1 0 {name=p8 lab=bi}
C {devices/iopin.sym} 800 -20 1 0 {name=p9 lab=bl3}
C {devices/iopin.sym} 920 -20 1 0 {name=p10 lab=bl2}
C {devices/iopin.sym} 1040 -20 1 0 {name=p11 lab=bl1}
C {devices/iopin.sym} 1160 -20 1 0 {name=p12 lab=bl0}
C {devices/iopin.sym} 1320 -20 1 0 {name=p13 lab=tb2}
C {devices/iopin.sym} 1440 -20 1 0 {name=p14 lab=tb1}
C {devices/iopin.sym} 1560 -20 1 0 {name=p15 lab=tb0}
C {devices/iopin.sym} -80 240 0 0 {name=p16 lab=vssa}
T {msb half and input unit} 0 -420 0 0 0.4 0.4 {}
T {bridge} 600 -420 0 0 0.4 0.4 {}
T {lsb half and trim} 780 -420 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 40 -120 0 0 {name=CM3[7:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 40 -200 40 -150 {lab=vx}
N 40 -90 40 -20 {lab=bm3}
C {sg13g2_pr/cap_cmim.sym} 160 -120 0 0 {name=CM2[3:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 160 -200 160 -150 {lab=vx}
N 160 -90 160 -20 {lab=bm2}
C {sg13g2_pr/cap_cmim.sym} 280 -120 0 0 {name=CM1[1:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 280 -200 280 -150 {lab=vx}
N 280 -90 280 -20 {lab=bm1}
C {sg13g2_pr/cap_cmim.sym} 400 -120 0 0 {name=CM0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 400 -200 400 -150 {lab=vx}
N 400 -90 400 -20 {lab=bm0}
C {sg13g2_pr/cap_cmim.sym} 520 -120 0 0 {name=CI model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 520 -200 520 -150 {lab=vx}
N 520 -90 520 -20 {lab=bi}
C {sg13g2_pr/cap_cmim.sym} 800 -120 0 0 {name=CL3[7:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 800 -200 800 -150 {lab=vl}
N 800 -90 800 -20 {lab=bl3}
C {sg13g2_pr/cap_cmim.sym} 920 -120 0 0 {name=CL2[3:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 920 -200 920 -150 {lab=vl}
N 920 -90 920 -20 {lab=bl2}
C {sg13g2_pr/cap_cmim.sym} 1040 -120 0 0 {name=CL1[1:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 1040 -200 1040 -150 {lab=vl}
N 1040 -90 1040 -20 {lab=bl1}
C {sg13g2_pr/cap_cmim.sym} 1160 -120 0 0 {name=CL0 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N 1160 -200 1160 -150 {lab=vl}
N 1160 -90 1160 -20 {lab=bl0}
C {sg13g2_pr/cap_cmim.sym} 1320 -120 0 0 {name=CT2[3:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
N 1320 -200 1320 -150 {lab=vl}
N 1320 -90 1320 -20 {lab=tb2}
C {sg13g2_pr/cap_cmim.sym} 1440 -120 0 0 {name=CT1[1:0] model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
N 1440 -200 1440 -150 {lab=vl}
N 1440 -90 1440 -20 {lab=tb1}
C {sg13g2_pr/cap_cmim.sym} 1560 -120 0 0 {name=CT0 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
N 1560 -200 1560 -150 {lab=vl}
N 1560 -90 1560 -20 {lab=tb0}
N -80 -200 610 -200 {lab=vx}
C {sg13g2_pr/cap_cmim.sym} 640 -200 1 0 {name=CB model=cap_cmim w=7.24u l=7.24u m=1 spiceprefix=X}
N 670 -200 1680 -200 {lab=vl}
T {unit 6 x 6 um, about 55 fF, each its own instance} 0 -370 0 0 0.25 0.25 {}
T {so that every unit draws its own mismatch} 0 -345 0 0 0.25 0.25 {}
T {CI samples vin with the msb half: 16 units carry the input} 0 -310 0 0 0.25 0.25 {}
T {7.24 um: C_L / 15, with the vl dummies, the extracted} 580 -300 0 0 0.25 0.25 {}
T {wiring and the devices on vl; trim centre near 3.5 at tt} 580 -275 0 0 0.25 0.25 {}
T {Metal5 plate on vx, top plate on vl} 580 -250 0 0 0.25 0.25 {}
T {trim units 2.5 x 2.5 um, about 0.18 units;} 1280 -370 0 0 0.25 0.25 {}
T {one step moves the rollover step about 0.1 LSB} 1280 -345 0 0 0.25 0.25 {}
T {off plates float through their switches} 1280 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 160 120 0 0 {name=CA[13:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 120 0 0 {name=CN[30:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 120 0 0 {name=CD[38:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 120 0 0 {name=CV[4:0] model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
N -20 -200 -20 60 {lab=vx}
N -20 60 160 60 {lab=vx}
N 160 60 160 90 {lab=vx}
N 440 60 560 60 {lab=vn}
N 560 60 560 90 {lab=vn}
N 960 90 960 60 {lab=vssa}
N 960 60 1060 60 {lab=vssa}
N 1060 60 1060 240 {lab=vssa}
N -80 240 1680 240 {lab=vssa}
N 1680 -200 1680 90 {lab=vl}
N 1680 150 1680 240 {lab=vssa}
N 160 150 160 240 {lab=vssa}
N 560 150 560 240 {lab=vssa}
N 960 150 960 240 {lab=vssa}
T {attenuation: halves the swing at vx,} 180 100 0 0 0.25 0.25 {}
T {so the off resets stay off at ff_hot;} 180 125 0 0 0.25 0.25 {}
T {four of them end the msb rows} 180 150 0 0 0.25 0.25 {}
T {vn hold: vx total with the preamplifier} 580 100 0 0 0.25 0.25 {}
T {input, within 5%, so reset injection cancels} 580 125 0 0 0.25 0.25 {}
T {dummies: the ring round the drawn array} 1080 100 0 0 0.25 0.25 {}
T {and its spare places, both plates on vssa} 1080 125 0 0 0.25 0.25 {}
T {vl dummies: the lsb rows' ends and spare place,} 1700 100 0 0 0.25 0.25 {}
T {so every lsb unit has vl plates beside it} 1700 125 0 0 0.25 0.25 {}
