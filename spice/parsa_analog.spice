* parsa_analog: sampling switch, dac, comparator and bias

.subckt parsa_analog vin vref vdda vssa sample top_rst comp_clk pd_a
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 trim2 trim1 trim0 comp

xsample vin vs sample vdda vssa sample_switch

xdac vx vn vl vs vref vcm sample top_rst pd_a dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim2 trim1 trim0 vdda vssa dac

xcomparator vx vn comp comp_clk vbp pd_a vdda vssa comparator

xbias pd_a vbp vcm vdda vssa bias

.ends parsa_analog
