first decisions: threshold of the MSB and bm2 decisions against the same decisions made late

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice

* input level, the MSB decision's comp_clk pulse, and the bm2 trial's edges
.param level=0.5
.param first=1
.param msb_fall=1
.param bm2_rise=1
.param open=50n

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 10

vin_source vin_in 0 {level}
rin vin_in vin 1k

* as in a conversion: the MSB trial is set while sampling, the top plates open,
* sample falls half a cycle later and the first decision follows half a cycle
* after that. The trial of bm2 is set on the fall of the first decision's pulse.
vtop top_source 0 pwl(0 {vdd} {open} {vdd} {open + 0.2n} 0)
rtop top_source top_rst 50
vsample sample_source 0 pwl(0 {vdd} {open + 31.25n} {vdd} {open + 31.45n} 0)
rsample sample_source sample 50
vclock clock_source 0 pwl(0 0 {first} 0 {first + 0.2n} {vdd} {first + 31.05n} {vdd} {first + 31.25n} 0)
rclock clock_source comp_clk 50
vdac7 dac7_source 0 pwl(0 {vdd} {msb_fall} {vdd} {msb_fall + 0.2n} 0)
rdac7 dac7_source dac7 50
vdac6 dac6_source 0 pwl(0 0 {bm2_rise} 0 {bm2_rise + 0.2n} {vdd})
rdac6 dac6_source dac6 50
vpd pd_a 0 0
vdac5 dac5 0 0
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xanalog vin vref vdda 0 sample top_rst comp_clk pd_a dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim2 trim1 trim0 comp parsa_analog
xload comp 0 cparasitic c=5f

* the preamplifier's outputs, which the latch decides on
bdecide decide 0 v = v(xanalog.xcomparator.outp) - v(xanalog.xcomparator.outn)

.options reltol=1e-5

.csparam reference={vref}
.csparam open={open}

.control
save v(decide) v(comp)

* The latch is clocked only for the MSB decision that goes before a bm2
* decision. Each decision is read from the preamplifier's outputs at the
* instant its clock edge would come and again two cycles later, once the
* plates and the preamplifier have settled, from inputs 1/2 LSB either side of
* its weight. The latch's own offset is the same at both instants.
setplot const
let lsb = reference / 256
let cycle = 62.5n
let delay = 2 * cycle
let failures = 0
let centres = vector(3)
let centres[0] = 128
let centres[1] = 64
let centres[2] = 192
let shifts = vector(3)
let gains = vector(3)

let case = 0
while case lt 3
  setplot const
  let instant = open + cycle
  let clock_edge = 1
  let msb_edge = 1
  let bm2_edge = 1
  if case gt 0
    let clock_edge = open + cycle
    let bm2_edge = clock_edge + cycle / 2
    let instant = open + 2 * cycle
  end
  if case eq 1
    let msb_edge = clock_edge + cycle / 2
  end
  let before = instant - 0.1n
  let late = instant + delay
  let stop = late + 1n
  alterparam first = $&clock_edge
  alterparam msb_fall = $&msb_edge
  alterparam bm2_rise = $&bm2_edge

  let side = 0
  while side lt 2
    setplot const
    let volts = (centres[case] - 0.5 + side) * lsb
    alterparam level = $&volts
    reset
    tran 0.1n $&stop 0 1n
    let now = -99
    let settled = -99
    meas tran now find v(decide) at=$&before
    meas tran settled find v(decide) at=$&late
    set now_$&side = $&now
    set settled_$&side = $&settled
    destroy all
    let side = side + 1
  end

  * the input at which each reading crosses zero, by the line through the two
  setplot const
  let now_low = $now_0
  let now_high = $now_1
  let settled_low = $settled_0
  let settled_high = $settled_1
  let step_now = now_low - now_high
  let step_settled = settled_low - settled_high
  if (now_low gt -9) and (settled_low gt -9) and (step_now * step_settled gt 0)
    let zero_now = centres[case] - 0.5 + now_low / step_now
    let zero_settled = centres[case] - 0.5 + settled_low / step_settled
    let shifts[case] = zero_now - zero_settled
    let gains[case] = step_now / step_settled
    let centre = centres[case]
    echo "decision near $&centre LSB: $&zero_now LSB at its instant, $&zero_settled LSB settled"
  else
    let failures = failures + 1
    let centre = centres[case]
    echo "decision near $&centre LSB: readings $&now_low $&now_high at its instant, $&settled_low $&settled_high settled"
  end
  let case = case + 1
end

setplot const
if failures eq 0
  let msb_shift_lsb = shifts[0]
  let bm2_low_shift_lsb = shifts[1]
  let bm2_high_shift_lsb = shifts[2]
  let gain_ratio = gains
  print gain_ratio
  echo "msb_shift_lsb = $&msb_shift_lsb"
  echo "bm2_low_shift_lsb = $&bm2_low_shift_lsb"
  echo "bm2_high_shift_lsb = $&bm2_high_shift_lsb"
else
  echo "$&failures decisions not read: no shift figure"
end
.endc
.end
