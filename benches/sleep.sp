parsa sleep: power-down current of the analog blocks and drivers, from vdda, vref and vin

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice
.include spice/parsa.spice

.param period=62.5n
.param lsb={vref/256}
* one conversion, then pd 40 ns into a clock period, where the clock stops
.param tpd=3.79u
.csparam tpd={tpd}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* the input at the top of its range through 1 kohm, and a sense source at the pin,
* because vin feeds whatever path the macro leaves it in power-down
vin vin_source 0 1.0
rin vin_source vin_sense 1k
vsense vin_sense vin 0

vclk_free clk_free 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
vclk_run clk_run 0 pwl(0 1 {tpd} 1 {tpd+0.2n} 0)
bclk clk_source 0 v = v(clk_free) * v(clk_run)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 {tpd} 0 {tpd+0.2n} {vdd})
rpd pd_source pd 1k

* trim code 4
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xparsa vin vref vdda 0 vddd 0 clk rst_n pd trim2 trim1 trim0
+ code7 code6 code5 code4 code3 code2 code1 code0 ready new_code parsa

bcode code_value 0 v = (v(code7) > {vdd/2} ? 128 : 0) + (v(code6) > {vdd/2} ? 64 : 0)
+ + (v(code5) > {vdd/2} ? 32 : 0) + (v(code4) > {vdd/2} ? 16 : 0) + (v(code3) > {vdd/2} ? 8 : 0)
+ + (v(code2) > {vdd/2} ? 4 : 0) + (v(code1) > {vdd/2} ? 2 : 0) + (v(code0) > {vdd/2} ? 1 : 0)

.control
save i(vdda) i(vref) i(vsense) v(ready)
tran 1n 7.8u 0 5n

* supply currents flow out of the sources, so they read negative, and the
* input's flows into the sense source, so it reads positive
let from = tpd + 2u
let to = tpd + 4u
let i_vdda = 1
let i_vref = 1
let i_vin = -1
meas tran i_vdda avg i(vdda) from=$&from to=$&to
meas tran i_vref avg i(vref) from=$&from to=$&to
meas tran i_vin avg i(vsense) from=$&from to=$&to
let t_ready_low = -1
meas tran t_ready_low when v(ready)=0.6 fall=1
if (i_vdda lt 1) and (i_vref lt 1) and (i_vin gt -1) and (t_ready_low gt tpd)
  let pd_current_na = (i_vin - i_vdda - i_vref) * 1e9
  let vdda_na = -i_vdda * 1e9
  let vref_na = -i_vref * 1e9
  let vin_na = i_vin * 1e9
  echo "vdda_na = $&vdda_na"
  echo "vref_na = $&vref_na"
  echo "vin_na = $&vin_na"
  echo "pd_current_na = $&pd_current_na"
else
  echo "power-down was not entered, or a current was not measured: no figure"
end
.endc
.end
