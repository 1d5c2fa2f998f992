comparator gain, decision time at 1 mV and power, with the bias, the top-plate reset and the array

* supplies and static pins
vsupply vdda 0 {vdd}
vcomparator vddc 0 {vdd}
rpd 0 pd 50
vtrim trim2 0 {vdd}

* top plates reset until 50 ns, then six bit cycles of 62.5 ns from 100 ns
vreset reset_source 0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
rreset reset_source top_rst 50
vclock clock_source 0 pulse(0 {vdd} 100n 200p 200p 31.05n 62.5n 6)
rclock clock_source comp_clk 50

* plate steps of 1.2 mV give about 1 mV at vx - vn, sign alternating each cycle
vinput input_source 0 pwl(0 0.5 60n 0.5 60.2n 0.5012
+ 140n 0.5012 140.2n 0.4988 202.5n 0.4988 202.7n 0.5012
+ 265n 0.5012 265.2n 0.4988 327.5n 0.4988 327.7n 0.5012
+ 390n 0.5012 390.2n 0.4988)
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
xcomparator vx vn comp comp_clk vbp pd vddc 0 comparator
xload comp 0 cparasitic c=5f

* at the default reltol of 1e-3 a 1 mV decision at ff_hot could come out
* wrong with 0.5 ns steps, and right with 0.05 ns steps or reltol 1e-4
.options reltol=1e-5

.include spice/comparator.spice
.csparam supply={vdd}

.control
save v(vx) v(vn) v(comp) v(comp_clk) v(xcomparator.outp) v(xcomparator.outn) i(vsupply) i(vcomparator)
tran 0.5n 475n
let half = const.supply / 2
let input = v(vx) - v(vn)
let output = v(xcomparator.outp) - v(xcomparator.outn)

* per cycle: input and preamplifier output before the edge, delay to comp, level after
* the first cycle only sets the output latch, whose state before it is unknown
let cycle = 1
let worst = 0
let wrong = 0
let gain_sum = 0
while cycle < 6
  let edge = 100n + cycle * 62.5n
  let before = edge - 1n
  let after = edge + 29n
  meas tran input_mv find input at=$&before
  meas tran output_mv find output at=$&before
  meas tran clock_rise when v(comp_clk)=$&half td=$&before
  meas tran comp_level find v(comp) at=$&after
  if input_mv > 0
    meas tran comp_edge when v(comp)=$&half rise=1 td=$&before
    if comp_level < half
      let wrong = wrong + 1
    end
  else
    meas tran comp_edge when v(comp)=$&half fall=1 td=$&before
    if comp_level > half
      let wrong = wrong + 1
    end
  end
  let delay = comp_edge - clock_rise
  let worst = (worst + delay + abs(worst - delay)) / 2
  let gain_sum = gain_sum + output_mv / input_mv
  let cycle = cycle + 1
end

* power over the six cycles
meas tran comparator_current avg i(vcomparator) from=100n to=475n
meas tran bias_current avg i(vsupply) from=100n to=475n
let comparator_uw = -comparator_current * const.supply * 1e6
let bias_uw = -bias_current * const.supply * 1e6
let preamp_gain = gain_sum / 5
print preamp_gain comparator_uw bias_uw
if wrong = 0
  let decision_ns = worst * 1e9
  print decision_ns
else
  echo "wrong decisions: no decision time"
end
.endc
.end
