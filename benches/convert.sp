parsa convert: eight DC inputs at code centres, trim code 4, one transient

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice
.include spice/parsa.spice

.param period=62.5n
.param lsb={vref/256}
* code loads come at 3.75 us + k us, 60 clock periods after the reset release
* at 200 ns, two for the release synchroniser, 40 for the wake count and 16
* for the first conversion plus the phase to the next rising edge
.param tload=3.75u
.param tconv=1u
* alternate ends of the range, so every conversion follows a large step
.param c0=2 c1=252 c2=37 c3=213 c4=96 c5=179 c6=127 c7=166
.csparam vth={vdd/2}
.csparam vrefv={vref}
.csparam tload={tload}
.csparam tconv={tconv}
.csparam c0={c0}
.csparam c1={c1}
.csparam c2={c2}
.csparam c3={c3}
.csparam c4={c4}
.csparam c5={c5}
.csparam c6={c6}
.csparam c7={c7}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* inputs at code centres through 1 kohm, each changed 20 ns after a code load
vin vin_source 0 pwl(0 {(c0+0.5)*lsb}
+ {tload+0*tconv+20n} {(c0+0.5)*lsb} {tload+0*tconv+21n} {(c1+0.5)*lsb}
+ {tload+1*tconv+20n} {(c1+0.5)*lsb} {tload+1*tconv+21n} {(c2+0.5)*lsb}
+ {tload+2*tconv+20n} {(c2+0.5)*lsb} {tload+2*tconv+21n} {(c3+0.5)*lsb}
+ {tload+3*tconv+20n} {(c3+0.5)*lsb} {tload+3*tconv+21n} {(c4+0.5)*lsb}
+ {tload+4*tconv+20n} {(c4+0.5)*lsb} {tload+4*tconv+21n} {(c5+0.5)*lsb}
+ {tload+5*tconv+20n} {(c5+0.5)*lsb} {tload+5*tconv+21n} {(c6+0.5)*lsb}
+ {tload+6*tconv+20n} {(c6+0.5)*lsb} {tload+6*tconv+21n} {(c7+0.5)*lsb})
rin vin_source vin 1k

* 16 MHz clock through 50 ohm, 200 ps edges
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

* The logic's outputs are all low at the operating point, before its reset
* acts, so the top plates float there on leakage alone, and at ss with 1.32 V
* and -40 C that operating point did not converge. They start at vssa, where
* power-down holds them.
.ic v(xparsa.xanalog.vx)=0 v(xparsa.xanalog.vn)=0 v(xparsa.xanalog.vl)=0

bcode code_value 0 v = (v(code7) > {vdd/2} ? 128 : 0) + (v(code6) > {vdd/2} ? 64 : 0)
+ + (v(code5) > {vdd/2} ? 32 : 0) + (v(code4) > {vdd/2} ? 16 : 0) + (v(code3) > {vdd/2} ? 8 : 0)
+ + (v(code2) > {vdd/2} ? 4 : 0) + (v(code1) > {vdd/2} ? 2 : 0) + (v(code0) > {vdd/2} ? 1 : 0)

.control
save v(ready) v(code_value) v(xparsa.xanalog.vx) v(xparsa.xanalog.vl)
+ v(xparsa.xanalog.vcm) v(xparsa.top_rst) v(vin_source)
+ v(xparsa.xanalog.xdac.bm3) v(xparsa.xanalog.xdac.bm2) v(xparsa.xanalog.xdac.bm1)
+ v(xparsa.xanalog.xdac.bm0) v(xparsa.xanalog.xdac.bi)
tran 1n 10.8u 0 5n

* a failed measure keeps its old value, so each starts out of range
let t_ready = -1
meas tran t_ready when v(ready)=vth rise=1
let ready_ok = t_ready gt (tload - 2n) and t_ready lt (tload + 5n)

let expected = vector(8)
let expected[0] = c0
let expected[1] = c1
let expected[2] = c2
let expected[3] = c3
let expected[4] = c4
let expected[5] = c5
let expected[6] = c6
let expected[7] = c7
let worst = -1
let missing = 0
let index = 0
repeat 8
  let at = tload + index * tconv + 20n
  let code = -1
  meas tran code find v(code_value) at=$&at
  if code lt 0
    let missing = missing + 1
  end
  let code = floor(code + 0.5)
  let wanted = expected[index]
  let error = abs(code - wanted)
  if error gt worst
    let worst = error
  end
  let volts = (wanted + 0.5) * vrefv / 256
  echo "input $&volts V, code $&code, ideal $&wanted"
  let index = index + 1
end

* extremes while the top plates float (sampling instant to code load), and
* over the whole run, which adds the plates' return while the resets hold them
let vx_min = 99
let vx_max = -99
let vl_min = 99
let vl_max = -99
let index = 0
repeat 8
  let from = tload + index * tconv - 562.5n
  let to = tload + index * tconv
  let low = 99
  let high = -99
  meas tran low min v(xparsa.xanalog.vx) from=$&from to=$&to
  meas tran high max v(xparsa.xanalog.vx) from=$&from to=$&to
  let vx_min = min(vx_min, low)
  let vx_max = max(vx_max, high)
  let low = 99
  let high = -99
  meas tran low min v(xparsa.xanalog.vl) from=$&from to=$&to
  meas tran high max v(xparsa.xanalog.vl) from=$&from to=$&to
  let vl_min = min(vl_min, low)
  let vl_max = max(vl_max, high)
  let index = index + 1
end
let vx_reset_min = 99
let vl_reset_min = 99
meas tran vx_reset_min min v(xparsa.xanalog.vx) from=3u to=10.8u
meas tran vl_reset_min min v(xparsa.xanalog.vl) from=3u to=10.8u

* at each sampling instant: vcm against its level 50 ns into cycle 15, before
* the plate step, vcm's mean slope over the last 20 ns (two time constants of
* the sampling path), and the sampled input (the msb plates and input unit,
* weighted) against the source. The instant is taken where top_rst crosses
* vdd/2, just before the reset gates move, so that their feedthrough is left out.
let lsb = vrefv / 256
let weighted = (8 * v(xparsa.xanalog.xdac.bm3) + 4 * v(xparsa.xanalog.xdac.bm2) + 2 * v(xparsa.xanalog.xdac.bm1) + v(xparsa.xanalog.xdac.bm0) + v(xparsa.xanalog.xdac.bi)) / 16
let vcm_error_mv = -1
let vcm_slope_v_us = -1
let sample_error_lsb = -1
let instants = 0
let index = 0
repeat 8
  let from = tload + index * tconv - 562.5n - 20n
  let instant = -1
  meas tran instant when v(xparsa.top_rst)=vth fall=1 td=$&from
  let before = instant - 387.5n
  let earlier = instant - 20n
  let level = -99
  let vcm_now = -99
  let vcm_earlier = -99
  meas tran level find v(xparsa.xanalog.vcm) at=$&before
  meas tran vcm_now find v(xparsa.xanalog.vcm) at=$&instant
  meas tran vcm_earlier find v(xparsa.xanalog.vcm) at=$&earlier
  let plates = -99
  let source = -99
  meas tran plates find weighted at=$&instant
  meas tran source find v(vin_source) at=$&instant
  if instant gt from and level gt -9 and vcm_now gt -9 and vcm_earlier gt -9 and plates gt -9 and source gt -9
    let instants = instants + 1
    let error_mv = (vcm_now - level) * 1000
    let slope_v_us = (vcm_now - vcm_earlier) / 20n * 1e-6
    let sampled_lsb = (plates - source) / lsb
    echo "sampling instant $&index: vcm $&error_mv mV from its level, slope $&slope_v_us V/us, sampled input $&sampled_lsb LSB off"
    let vcm_error_mv = max(vcm_error_mv, abs(error_mv))
    let vcm_slope_v_us = max(vcm_slope_v_us, abs(slope_v_us))
    let sample_error_lsb = max(sample_error_lsb, abs(sampled_lsb))
  end
  let index = index + 1
end

if ready_ok and missing eq 0
  echo "error_lsb = $&worst"
else
  echo "first ready at $&t_ready s, $&missing codes not read: no error figure"
end
echo "vx_min = $&vx_min"
echo "vx_max = $&vx_max"
echo "vl_min = $&vl_min"
echo "vl_max = $&vl_max"
echo "vx_reset_min = $&vx_reset_min"
echo "vl_reset_min = $&vl_reset_min"
if instants eq 8
  echo "vcm_error_mv = $&vcm_error_mv"
  echo "vcm_slope_v_us = $&vcm_slope_v_us"
  echo "sample_error_lsb = $&sample_error_lsb"
else
  echo "only $&instants of 8 sampling instants measured: no sampling figures"
end
.endc
.end
