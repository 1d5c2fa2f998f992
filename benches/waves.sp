parsa waves: power-down release, wake count and the first conversion at one DC input

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice
.include spice/parsa.spice

.param period=62.5n
.param lsb={vref/256}
* pd falls 40 ns into a clock period, in its low phase, as in wakeup
.param trel=1.04u
.param level=150
.csparam vth={vdd/2}
.csparam trel={trel}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

vin vin_source 0 {(level+0.5)*lsb}
rin vin_source vin 1k

* 16 MHz clock through 50 ohm, 200 ps edges
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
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
bdac dac_value 0 v = (v(xparsa.dac7) > {vdd/2} ? 128 : 0) + (v(xparsa.dac6) > {vdd/2} ? 64 : 0)
+ + (v(xparsa.dac5) > {vdd/2} ? 32 : 0) + (v(xparsa.dac4) > {vdd/2} ? 16 : 0) + (v(xparsa.dac3) > {vdd/2} ? 8 : 0)
+ + (v(xparsa.dac2) > {vdd/2} ? 4 : 0) + (v(xparsa.dac1) > {vdd/2} ? 2 : 0) + (v(xparsa.dac0) > {vdd/2} ? 1 : 0)

.control
save v(clk) v(pd) v(ready) v(code_value) v(dac_value) v(xparsa.sample) v(xparsa.top_rst)
+ v(xparsa.comp_clk) v(xparsa.comp) v(xparsa.xanalog.vx) v(xparsa.xanalog.vn)
+ v(xparsa.xanalog.vcm) v(xparsa.xanalog.vbp)
tran 1n 5.7u 0 5n

* the data is written only for a transient that reached its end
if time[length(time) - 1] lt 5.69u
  echo "waves: the transient stopped early"
  quit 1
end

* wake time and the first code
let t_ready = -1
let code = -1
meas tran t_ready when v(ready)=vth rise=1
let at_code = t_ready + 20n
meas tran code find v(code_value) at=$&at_code
if t_ready lt trel
  echo "waves: ready never rose after the release"
  quit 1
end
let wake_us = (t_ready - trel) * 1e6
echo "wake_us = $&wake_us"
echo "code = $&code"

* table for doc/plots.py
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata waves.txt v(clk) v(pd) v(ready) v(code_value) v(dac_value) v(xparsa.sample)
+ v(xparsa.top_rst) v(xparsa.comp_clk) v(xparsa.comp) v(xparsa.xanalog.vx)
+ v(xparsa.xanalog.vn) v(xparsa.xanalog.vcm) v(xparsa.xanalog.vbp)
.endc
.end
