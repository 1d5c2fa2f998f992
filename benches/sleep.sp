parsa sleep: power-down current from vdda, vref and vin, after a last code at each end of the range

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice
.include spice/parsa.spice

.param period=62.5n
.param lsb={vref/256}
* a code of 0, power-down 40 ns into a clock period, where the clock stops;
* a release 6 us later with vin at the top of its range, a code of 255 and
* power-down again. The first code loads 3.75 us after the reset release and
* the one after a release 3.5625 us after it.
.param tpd1=3.79u
.param trelease=9.79u
.param tpd2=13.39u
.param tstop=19.39u
.csparam tpd1={tpd1}
.csparam tpd2={tpd2}
.csparam tstop={tstop}
.csparam vth={vdd/2}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 10

* vin through 1 kohm and a sense source at the pin, because vin feeds
* whatever path the macro leaves it in power-down; it moves to 1.0 V while
* the macro sleeps, 1 us before the release
vin vin_source 0 pwl(0 0 {trelease-1u} 0 {trelease-1u+1n} 1.0)
rin vin_source vin_sense 1k
vsense vin_sense vin 0

vclk_free clk_free 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
vclk_run clk_run 0 pwl(0 1 {tpd1} 1 {tpd1+0.2n} 0 {trelease} 0 {trelease+0.2n} 1 {tpd2} 1 {tpd2+0.2n} 0)
bclk clk_source 0 v = v(clk_free) * v(clk_run)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 200n 0 200.2n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 {tpd1} 0 {tpd1+0.2n} {vdd} {trelease} {vdd} {trelease+0.2n} 0
+ {tpd2} 0 {tpd2+0.2n} {vdd})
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
save i(vdda) i(vref) i(vsense) v(ready) v(code_value)
+ v(xparsa.xanalog.xdac.bm3) v(xparsa.xanalog.xdac.bm2) v(xparsa.xanalog.xdac.bm1)
+ v(xparsa.xanalog.xdac.bm0) v(xparsa.xanalog.xdac.bi) v(xparsa.xanalog.vs)
tran 1n $&tstop 0 5n

let entries = vector(2)
let entries[0] = tpd1
let entries[1] = tpd2
let last_codes = vector(2)
let last_codes[1] = 255
let worst_na = -1
let plate_min = 99
let vs_min = 99
let measured = 0
let index = 0
repeat 2
  let entry = entries[index]
  let wanted = last_codes[index]
  let before = entry - 10n
  let settled = entry + 3u
  let end = entry + 5u
  let after = entry + 6u

  * supply currents flow out of the sources, so they read negative, and the
  * input's flows into the sense source, so it reads positive
  let code = -1
  let i_vdda = 1
  let i_vref = 1
  let i_vin = -1
  let t_ready_low = -1
  meas tran code find v(code_value) at=$&before
  meas tran i_vdda avg i(vdda) from=$&settled to=$&end
  meas tran i_vref avg i(vref) from=$&settled to=$&end
  meas tran i_vin avg i(vsense) from=$&settled to=$&end
  meas tran t_ready_low when v(ready)=vth fall=1 td=$&before

  * each sampled plate and vs from the entry until they have settled
  let lowest = 99
  let missed = 0
  foreach plate v(xparsa.xanalog.xdac.bm3) v(xparsa.xanalog.xdac.bm2) v(xparsa.xanalog.xdac.bm1) v(xparsa.xanalog.xdac.bm0) v(xparsa.xanalog.xdac.bi)
    let low = 99
    meas tran low min $plate from=$&entry to=$&after
    if low gt 9
      let missed = missed + 1
    end
    let lowest = min(lowest, low)
  end
  let vs_low = 99
  meas tran vs_low min v(xparsa.xanalog.vs) from=$&entry to=$&after

  if abs(code - wanted) lt 0.5 and i_vdda lt 1 and i_vref lt 1 and i_vin gt -1 and t_ready_low gt entry and t_ready_low lt settled and missed eq 0 and vs_low lt 9
    * current drawn from each pin that delivers it; vref returns a little
    let drawn_na = (max(-i_vdda, 0) + max(-i_vref, 0) + max(i_vin, 0)) * 1e9
    let vdda_na = -i_vdda * 1e9
    let vref_na = -i_vref * 1e9
    let vin_na = i_vin * 1e9
    echo "last code $&wanted: vdda $&vdda_na nA, vref $&vref_na nA, vin $&vin_na nA, drawn $&drawn_na nA, plates down to $&lowest V, vs to $&vs_low V"
    let worst_na = max(worst_na, drawn_na)
    let plate_min = min(plate_min, lowest)
    let vs_min = min(vs_min, vs_low)
    let measured = measured + 1
  else
    echo "power-down after code $&wanted: code $&code, ready fell at $&t_ready_low s, or a figure was not measured"
  end
  let index = index + 1
end

if measured eq 2
  echo "pd_current_na = $&worst_na"
  echo "plate_min_v = $&plate_min"
  echo "vs_min_v = $&vs_min"
else
  echo "only $&measured of 2 power-down entries measured: no figure"
end
.endc
.end
