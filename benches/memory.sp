comparator memory: threshold of a decision after a large residue of each sign

* probe step for the gain, residue before the first decision, trial of the second
.param probe = 0
.param residue = 0
.param dv = 0

* supplies and static pins
vsupply vdda 0 {vdd}
rpd 0 pd 50
vtrim trim2 0 {vdd}

* top plates reset until 50 ns, then bit cycles of 62.5 ns from 100 ns as in
* the converter: comp_clk high for the first half, trials set on its fall
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rreset reset_source top_rst 50
vclock clock_source 0 pulse(0 {vdd} 100n 200p 200p 31.05n 62.5n 3)
rclock clock_source comp_clk 50

* a balanced decision at 100 ns, the residue from 131.25 ns and its decision
* at 162.5 ns, then the trial from 193.75 ns and its decision at 225 ns
vinput input_source 0 pwl(0 0.5 60n 0.5 60.2n {0.5 + probe}
+ 131.25n {0.5 + probe} 131.45n {0.5 + residue}
+ 193.75n {0.5 + residue} 193.95n {0.5 + dv})
rinput input_source vs 1k

* msb plates on the input, lsb plates low, trim at mid code
rplate3 vs bm3 200
rplate2 vs bm2 200
rplate1 vs bm1 200
rplate0 vs bm0 200
rplatei vs bi 200
rlsb3 bl3 0 100
rlsb2 bl2 0 100
rlsb1 bl1 0 100
rlsb0 bl0 0 100

xbias pd vbp vcm vdda 0 bias
xreset vx vn vl vcm top_rst vdda 0 top_reset
xarray vx vl vn bm3 bm2 bm1 bm0 bi bl3 bl2 bl1 bl0 tb2 tb1 tb0 0 cap_array
xtrim tb2 tb1 tb0 trim2 0 0 0 trim_switch
xcomparator vx vn comp comp_clk vbp pd vdda 0 comparator
xload comp 0 cparasitic c=5f

* at the default reltol of 1e-3 the thresholds scatter by about 0.1 LSB with
* the time steps; 1e-5 agrees with 1e-6 within one bisection step
.options reltol=1e-5

.include spice/comparator.spice
.csparam supply={vdd}
.csparam reference={vref}

.control
save v(vx) v(vn) v(comp)

* results and search state live in the const plot, which every tran leaves in place
setplot const
let half = supply / 2
let probe_step = 0.02
let bracket = 2
let steps = 10
let failures = 0

* gain from vs to vx - vn, read before the first decision
alterparam probe = $&probe_step
reset
tran 1n 100n
let difference = v(vx) - v(vn)
let difference_high = 99
meas tran difference_high find difference at=99n
set difference_high = $&difference_high
destroy all

setplot const
let minus_step = -probe_step
alterparam probe = $&minus_step
reset
tran 1n 100n
let difference = v(vx) - v(vn)
let difference_low = -99
meas tran difference_low find difference at=99n
set difference_low = $&difference_low
destroy all

setplot const
alterparam probe = 0
let gain = ($difference_high - $difference_low) / (2 * probe_step)
if (gain lt 0.1) or (gain gt 1)
  let failures = failures + 1
  echo "gain $&gain from vs to vx - vn out of range"
end

* one lsb at vx is one lsb of the input through the same gain
let lsb_vx = gain * reference / 256
let lsb_mv = lsb_vx * 1000
print gain lsb_mv

let sizes = vector(4)
let sizes[0] = 16
let sizes[1] = -16
let sizes[2] = 64
let sizes[3] = -64
let thresholds = vector(4)

let index = 0
while index lt 4
  setplot const
  let residue_vs = sizes[index] * lsb_vx / gain
  alterparam residue = $&residue_vs

  * the residue's own decision and both ends of the bracket
  let low = -bracket * lsb_vx / gain
  let high = bracket * lsb_vx / gain
  alterparam dv = $&high
  reset
  tran 1n 256n
  let first = -1
  let second = -1
  meas tran first find v(comp) at=190n
  meas tran second find v(comp) at=254n
  set first_high = $&first
  set second_high = $&second
  destroy all

  setplot const
  alterparam dv = $&low
  reset
  tran 1n 256n
  let first = -1
  let second = -1
  meas tran first find v(comp) at=190n
  meas tran second find v(comp) at=254n
  set first_low = $&first
  set second_low = $&second
  destroy all

  setplot const
  let first_high = $first_high
  let first_low = $first_low
  let second_high = $second_high
  let second_low = $second_low
  let residue_sign = sizes[index] gt 0
  let first_ok = ((first_high gt half) eq residue_sign) and ((first_low gt half) eq residue_sign)
  let first_ok = first_ok and (first_high gt -0.5) and (first_low gt -0.5)
  let bracket_ok = (second_high gt half) and (second_low lt half) and (second_low gt -0.5)
  if first_ok and bracket_ok
    let step = 0
    while step lt steps
      let middle = (low + high) / 2
      alterparam dv = $&middle
      reset
      tran 1n 256n
      let second = -1
      meas tran second find v(comp) at=254n
      set second = $&second
      destroy all
      setplot const
      let second = $second
      if second lt -0.5
        let failures = failures + 1
      end
      if second gt half
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let thresholds[index] = gain * (low + high) / 2
  else
    let failures = failures + 1
    let size = sizes[index]
    echo "residue $&size lsb: first decision $&first_high $&first_low, bracket ends $&second_high $&second_low"
  end
  let index = index + 1
end

setplot const
if failures eq 0
  let threshold_p16_mv = thresholds[0] * 1000
  let threshold_m16_mv = thresholds[1] * 1000
  let threshold_p64_mv = thresholds[2] * 1000
  let threshold_m64_mv = thresholds[3] * 1000
  print threshold_p16_mv threshold_m16_mv threshold_p64_mv threshold_m64_mv

  * a threshold that leans towards the last decision sits lower after a positive residue
  let shift16_lsb = (thresholds[0] - thresholds[1]) / lsb_vx
  let shift64_lsb = (thresholds[2] - thresholds[3]) / lsb_vx
  print shift16_lsb shift64_lsb
  let shift_lsb = (abs(shift16_lsb) + abs(shift64_lsb) + abs(abs(shift16_lsb) - abs(shift64_lsb))) / 2
  print shift_lsb
else
  echo "$&failures runs failed: no shift figure"
end
.endc
.end
