parsa power: active power of the analog blocks and drivers at 1 MS/s

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice
.include spice/parsa.spice

.param period=62.5n
.param tload=3.75u
.param tconv=1u
.csparam tload={tload}
.csparam tconv={tconv}
.csparam vrefv={vref}
.csparam vddv={vdd}
.csparam vth={vdd/2}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* inputs over the range at code centres, alternating ends as in convert, each
* changed 20 ns after a code load, so that every measured conversion follows a step
.param lsb={vref/256}
.param c0=2 c1=252 c2=37 c3=213 c4=96
vin vin_source 0 pwl(0 {(c0+0.5)*lsb}
+ {tload+0*tconv+20n} {(c0+0.5)*lsb} {tload+0*tconv+21n} {(c1+0.5)*lsb}
+ {tload+1*tconv+20n} {(c1+0.5)*lsb} {tload+1*tconv+21n} {(c2+0.5)*lsb}
+ {tload+2*tconv+20n} {(c2+0.5)*lsb} {tload+2*tconv+21n} {(c3+0.5)*lsb}
+ {tload+3*tconv+20n} {(c3+0.5)*lsb} {tload+3*tconv+21n} {(c4+0.5)*lsb})
rin vin_source vin 1k

vclk clk_source 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 0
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
save i(vdda) i(vref) v(ready)
tran 1n 7.8u 0 5n

let t_ready = -1
meas tran t_ready when v(ready)=vth rise=1
let from = tload + 20n
let to = tload + 4 * tconv + 20n
let i_vdda = 1
let i_vref = 1
meas tran i_vdda avg i(vdda) from=$&from to=$&to
meas tran i_vref avg i(vref) from=$&from to=$&to
if (i_vdda lt 1) and (i_vref lt 1) and (t_ready gt 0) and (t_ready lt from)
  let vdda_uw = -i_vdda * vddv * 1e6
  let vref_uw = -i_vref * vrefv * 1e6
  let active_uw = vdda_uw + vref_uw
  echo "vdda_uw = $&vdda_uw"
  echo "vref_uw = $&vref_uw"
  echo "active_uw = $&active_uw"
else
  echo "the converter did not reach its first code, or a current was not measured: no figure"
end
.endc
.end
