comparator offset at vx - vn, with the bias, the top-plate reset and the array

.param dv = 0

* supplies and static pins
vsupply vdda 0 {vdd}
rpd 0 pd 50
vtrim trim2 0 {vdd}

* top plates reset until 50 ns, input stepped at 60 ns, comparator clocked at 120 ns
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rreset reset_source top_rst 50
vclock clock_source 0 pwl(0 0 120n 0 120.2n {vdd} 151n {vdd} 151.2n 0)
rclock clock_source comp_clk 50
vinput input_source 0 pwl(0 0.5 60n 0.5 60.2n {0.5 + dv})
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

.include spice/comparator.spice
.csparam supply={vdd}

* seeds stalled at the clock edge under the trapezoidal rule at reltol 1e-3 and under gear
* at 1e-4, and a threshold read to a few microvolts needs the tighter tolerance anyway
.options method=gear reltol=1e-5

.control
save v(vx) v(vn) v(comp)

* search state lives in the const plot, which every tran leaves in place
setplot const
let low = -0.02
let high = 0.02

* both ends of the search must decide as expected
setplot const
alterparam dv = $&high
reset
tran 1n 155n
let difference = v(vx) - v(vn)
meas tran decision_high find v(comp) at=150n
meas tran difference_high find difference at=119n
set decision_high = $&decision_high
set difference_high = $&difference_high

setplot const
alterparam dv = $&low
reset
tran 1n 155n
let difference = v(vx) - v(vn)
meas tran decision_low find v(comp) at=150n
meas tran difference_low find difference at=119n
set decision_low = $&decision_low
set difference_low = $&difference_low

setplot const
let decision_high = $decision_high
let decision_low = $decision_low
let gain = ($difference_high - $difference_low) / (high - low)

if (decision_high > supply / 2) and (decision_low < supply / 2)
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    alterparam dv = $&middle
    reset
    tran 1n 155n
    meas tran decision find v(comp) at=150n
    set decision = $&decision
    setplot const
    if $decision > supply / 2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  * offset as the step at vx - vn that the comparator needs, reset injection included
  let offset_mv = gain * (low + high) / 2 * 1000
  print offset_mv
else
  echo "threshold outside +-20 mV: no offset figure"
end
.endc
.end
