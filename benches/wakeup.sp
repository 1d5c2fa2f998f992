parsa wakeup: power-down release to the first valid code, from both extremes

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice
.include spice/parsa.spice

.param period=62.5n
.param lsb={vref/256}
* pd rises and falls 40 ns into a clock period, in its low phase, and the clock
* stops at the pd edge and restarts at the release, as the sensor node does
.param tpd1=4.85u trel1=7.85u tpd2=12.665u trel2=15.665u
.csparam vth={vdd/2}
.csparam trel1={trel1}
.csparam trel2={trel2}
.csparam tpd1={tpd1}
.csparam tpd2={tpd2}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* 252.5 LSB converted before the first power-down, 2.5 LSB before the second
vin vin_source 0 pwl(0 {252.5*lsb} {tpd1+0.5u} {252.5*lsb} {tpd1+0.501u} {2.5*lsb}
+ {tpd2+0.5u} {2.5*lsb} {tpd2+0.501u} {252.5*lsb})
rin vin_source vin 1k

* 16 MHz clock through 50 ohm, 200 ps edges, stopped low while pd is high
vclk_free clk_free 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
vclk_run clk_run 0 pwl(0 1 {tpd1} 1 {tpd1+0.2n} 0 {trel1} 0 {trel1+0.2n} 1
+ {tpd2} 1 {tpd2+0.2n} 0 {trel2} 0 {trel2+0.2n} 1)
bclk clk_source 0 v = v(clk_free) * v(clk_run)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 {tpd1} 0 {tpd1+0.2n} {vdd} {trel1} {vdd} {trel1+0.2n} 0
+ {tpd2} 0 {tpd2+0.2n} {vdd} {trel2} {vdd} {trel2+0.2n} 0)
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
save v(ready) v(code_value) v(xparsa.xanalog.vcm)
+ v(xparsa.xanalog.xdac.bm3) v(xparsa.xanalog.xdac.bm2) v(xparsa.xanalog.xdac.bm1)
+ v(xparsa.xanalog.xdac.bm0) v(xparsa.xanalog.xdac.bi)
tran 1n 19.5u 0 5n

* ready's first rise ends the reset wake, the next two end each power-down
let t_ready2 = -1
let t_ready3 = -1
meas tran t_ready2 when v(ready)=vth rise=2
meas tran t_ready3 when v(ready)=vth rise=3
let wake_low = t_ready2 - trel1
let wake_high = t_ready3 - trel2
let code_low = -1
let code_high = -1
let at_low = t_ready2 + 20n
let at_high = t_ready3 + 20n
meas tran code_low find v(code_value) at=$&at_low
meas tran code_high find v(code_value) at=$&at_high
echo "first code after release: $&code_low at 2.5 LSB, $&code_high at 252.5 LSB"

* vcm's last exit from a 5 mV band around its level in the first conversion's
* cycle 15, counted from each release up to the first sampling instant
let vcm_low = -99
let vcm_high = -99
meas tran vcm_low find v(xparsa.xanalog.vcm) at=$&at_low
meas tran vcm_high find v(xparsa.xanalog.vcm) at=$&at_high
let band_low = abs(v(xparsa.xanalog.vcm) - vcm_low) - 5m
let band_high = abs(v(xparsa.xanalog.vcm) - vcm_high) - 5m
let sample_low = t_ready2 - 562.5n
let sample_high = t_ready3 - 562.5n
let exit_low = -1
let exit_high = -1
meas tran exit_low when band_low=0 cross=last from=$&trel1 to=$&sample_low
meas tran exit_high when band_high=0 cross=last from=$&trel2 to=$&sample_high

let valid = (t_ready2 gt trel1) and (t_ready3 gt trel2) and (abs(code_low - 2) le 1) and (abs(code_high - 252) le 1)
if valid
  let wake_s = wake_low
  if wake_high gt wake_low
    let wake_s = wake_high
  end
  let wake_us = wake_s * 1e6
  echo "wake_us = $&wake_us"
  if (exit_low gt trel1) and (exit_high gt trel2) and (vcm_low gt 0.1) and (vcm_high gt 0.1)
    let vcm_settle_us = max(exit_low - trel1, exit_high - trel2) * 1e6
    echo "vcm_settle_us = $&vcm_settle_us"
  else
    echo "vcm never left its 5 mV band after a release, or its level was not read: no vcm settling figure"
  end
else
  echo "a first ready code after release was missing or more than 1 LSB off: no wake figure"
end

* the lowest sampled plate through each power-down, which starts after a
* code at each end of the range, once the drivers' delay has let the plates
* float. The first few nanoseconds after pd are printed apart: sample falls
* with pd, and the vs switches' channel charge kicks a plate near vssa below
* it until its vssa switch closes, as at every sampling instant.
let float1 = tpd1 + 300n
let float2 = tpd2 + 300n
let plate_min = 99
let kick_min = 99
let missed = 0
foreach plate v(xparsa.xanalog.xdac.bm3) v(xparsa.xanalog.xdac.bm2) v(xparsa.xanalog.xdac.bm1) v(xparsa.xanalog.xdac.bm0) v(xparsa.xanalog.xdac.bi)
  let lowest = 99
  meas tran lowest min $plate from=$&float1 to=$&trel1
  if lowest gt 9
    let missed = missed + 1
  end
  let plate_min = min(plate_min, lowest)
  let lowest = 99
  meas tran lowest min $plate from=$&float2 to=$&trel2
  if lowest gt 9
    let missed = missed + 1
  end
  let plate_min = min(plate_min, lowest)
  let lowest = 99
  meas tran lowest min $plate from=$&tpd1 to=$&float1
  if lowest gt 9
    let missed = missed + 1
  end
  let kick_min = min(kick_min, lowest)
  let lowest = 99
  meas tran lowest min $plate from=$&tpd2 to=$&float2
  if lowest gt 9
    let missed = missed + 1
  end
  let kick_min = min(kick_min, lowest)
end
if missed eq 0
  echo "plate_min_v = $&plate_min"
  echo "plate_kick_v = $&kick_min"
else
  echo "a plate was not measured through power-down: no plate figure"
end
.endc
.end
