.subckt parsa vin vref vdda vssa vddd vssd clk rst_n pd trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 ready new_code

xanalog vin vref vdda vssa sample top_rst comp_clk pd_a dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim2 trim1 trim0 comp parsa_analog

xlogic clk rst_n pd comp sample top_rst comp_clk pd_a dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code7 code6 code5 code4 code3 code2 code1 code0 ready new_code vddd vssd parsa_logic

.ends parsa

* sar_logic through d_cosim. The bridges stand for the logic's input and
* output cells, and they switch at vdd / 2 and swing to vdd of the corner.
.subckt parsa_logic clk rst_n pd comp sample top_rst comp_clk pd_a
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code7 code6 code5 code4 code3 code2 code1 code0 ready new_code vddd vssd

* input cells and wiring
xload_clk clk vssd cparasitic c=5f
xload_rst_n rst_n vssd cparasitic c=5f
xload_pd pd vssd cparasitic c=5f
xload_comp comp vssd cparasitic c=5f

ainput [comp pd rst_n clk] [comp_d pd_d rst_n_d clk_d] logic_input

* output order is fixed by the wrapper's pins_out
acore [comp_d pd_d rst_n_d clk_d]
+ [sample_d top_rst_d comp_clk_d pd_a_d
+  dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d new_code_d] sar_core

aoutput [sample_d top_rst_d comp_clk_d pd_a_d
+  dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ready_d new_code_d]
+ [sample top_rst comp_clk pd_a dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  code7 code6 code5 code4 code3 code2 code1 code0 ready new_code] logic_output

* $ROOT is replaced by the project's root when signoff runs the deck. The
* library keeps its last outputs in statics, so a deck holds one instance.
.model sar_core d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=200p
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends parsa_logic
