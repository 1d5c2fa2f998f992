.subckt dac vx vn vl vs vref vcm sample top_rst pd dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim2 trim1 trim0 vdda vssa

xarray vx vl vn bm3 bm2 bm1 bm0 bi bl3 bl2 bl1 bl0 tb2 tb1 tb0 vssa cap_array

* msb half and input unit sample vs, each vs switch sized to its plate, and float in power-down
xdrive_bm3 bm3 dac7 sample vs vref vdda vssa pd bp_driver units=8
xdrive_bm2 bm2 dac6 sample vs vref vdda vssa pd bp_driver units=4
xdrive_bm1 bm1 dac5 sample vs vref vdda vssa pd bp_driver units=2
xdrive_bm0 bm0 dac4 sample vs vref vdda vssa pd bp_driver units=1
xdrive_bi bi vssa sample vs vref vdda vssa pd bp_driver units=1

* lsb half stays at vssa while sampling and in power-down
xdrive_bl3 bl3 dac3 vssa vssa vref vdda vssa vssa bp_driver units=1
xdrive_bl2 bl2 dac2 vssa vssa vref vdda vssa vssa bp_driver units=1
xdrive_bl1 bl1 dac1 vssa vssa vref vdda vssa vssa bp_driver units=1
xdrive_bl0 bl0 dac0 vssa vssa vref vdda vssa vssa bp_driver units=1

xreset vx vn vl vcm top_rst vdda vssa top_reset
xtrim tb2 tb1 tb0 trim2 trim1 trim0 vssa trim_switch

.ends dac
