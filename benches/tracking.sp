sampling path held at each level and tracking a slow ramp, up and down through the input range

.include spice/dac.spice
.include spice/comparator.spice
.include spice/parsa_analog.spice

.param slope=1e6
.param low=-0.05
.param high=1.05
.param start=300n
.param hold=150n
.param ramp={(high - low) / slope}
.options method=gear reltol=1e-5

.csparam slope={slope}
.csparam low={low}
.csparam high={high}
.csparam up_start={start}
.csparam down_start={start + ramp + hold}
.csparam stop={start + 2 * ramp + hold + 20n}

* supplies and reference through 10 ohm
vdda vdda 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 10

* input through 1 kohm, held at each level by a DC sweep, then ramped up and down at the same
* slope past each end of the range, so that the path tracks steadily at 0 and 1 V
.param source=1k
.csparam source={source}
vin_source vin_in 0 pwl(0 {low} {start} {low} {start + ramp} {high} {start + ramp + hold} {high}
+ {start + 2 * ramp + hold} {low})
rin vin_in vin {source}

* held in the sampling phase: plates on vs, top plates at vcm, comparator idle, trim code 4
vsample sample 0 {vdd}
vtop top_rst 0 {vdd}
vclock comp_clk 0 0
vpd pd_a 0 0
vdac7 dac7 0 0
vdac6 dac6 0 0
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

* vx against vn, which the conversion starts from once the top plates open
btop top 0 v = v(xanalog.vx) - v(xanalog.vn)

.control
save v(vin_in) v(vin) v(xanalog.vs) v(top)
+ v(xanalog.xdac.bm3) v(xanalog.xdac.bm2) v(xanalog.xdac.bm1) v(xanalog.xdac.bm0) v(xanalog.xdac.bi)
set numdgt=7

* Each analysis opens a plot of its own, so what must outlast it is made first, in the
* constant plot. A failed measure keeps its old value, so each starts far out of range.
let nodes = 8
let levels = 11
let held = vector(88)
let rising = vector(88)
let falling = vector(88)
let missing = 0

* every node with the source held at each level, against the source (vx - vn as it is)
dc vin_source 0 1 0.1
if length(v(vin_in)) = levels
  let level = 0
  while level < levels
    let base = level * nodes
    let applied = v(vin_in)[level]
    let held[base] = v(xanalog.xdac.bm3)[level] - applied
    let held[base + 1] = v(xanalog.xdac.bm2)[level] - applied
    let held[base + 2] = v(xanalog.xdac.bm1)[level] - applied
    let held[base + 3] = v(xanalog.xdac.bm0)[level] - applied
    let held[base + 4] = v(xanalog.xdac.bi)[level] - applied
    let held[base + 5] = v(xanalog.vs)[level] - applied
    let held[base + 6] = v(vin)[level] - applied
    let held[base + 7] = v(top)[level]
    let level = level + 1
  end
else
  let missing = missing + 1
end

* each node's lag behind the ramp of each sign at the same levels, from its held value, so
* that the static error stays out of the lag
tran 1n $&stop 0 10n
let level = 0
while level < levels
  let vin_level = level / (levels - 1)
  let t_up = up_start + (vin_level - low) / slope
  let t_down = down_start + (high - vin_level) / slope
  let node = 0
  while node < nodes
    let up = -10
    let down = -10
    if node = 0
      meas tran up find v(xanalog.xdac.bm3) at=$&t_up
      meas tran down find v(xanalog.xdac.bm3) at=$&t_down
    end
    if node = 1
      meas tran up find v(xanalog.xdac.bm2) at=$&t_up
      meas tran down find v(xanalog.xdac.bm2) at=$&t_down
    end
    if node = 2
      meas tran up find v(xanalog.xdac.bm1) at=$&t_up
      meas tran down find v(xanalog.xdac.bm1) at=$&t_down
    end
    if node = 3
      meas tran up find v(xanalog.xdac.bm0) at=$&t_up
      meas tran down find v(xanalog.xdac.bm0) at=$&t_down
    end
    if node = 4
      meas tran up find v(xanalog.xdac.bi) at=$&t_up
      meas tran down find v(xanalog.xdac.bi) at=$&t_down
    end
    if node = 5
      meas tran up find v(xanalog.vs) at=$&t_up
      meas tran down find v(xanalog.vs) at=$&t_down
    end
    if node = 6
      meas tran up find v(vin) at=$&t_up
      meas tran down find v(vin) at=$&t_down
    end
    if node = 7
      meas tran up find v(top) at=$&t_up
      meas tran down find v(top) at=$&t_down
    end
    if up < -5 or down < -5
      let missing = missing + 1
    end
    let index = level * nodes + node
    let rising[index] = (vin_level + held[index] - up) / slope * 1e9
    let falling[index] = (down - vin_level - held[index]) / slope * 1e9
    if node = 7
      let rising[index] = (up - held[index]) / slope * 1e9
      let falling[index] = (held[index] - down) / slope * 1e9
    end
    let node = node + 1
  end
  let level = level + 1
end

* vx - vn rises with the plates' current, so its lags are taken as it rises and falls
if missing = 0
  let source_ohm = source
  echo "source_ohm = $&source_ohm"
  let level = 0
  while level < levels
    let vin_level = level / (levels - 1)
    echo "level_v_$&level = $&vin_level"
    let base = level * nodes
    let bm3 = rising[base]
    let bm2 = rising[base + 1]
    let bm1 = rising[base + 2]
    let bm0 = rising[base + 3]
    let bi = rising[base + 4]
    let vs = rising[base + 5]
    let pin = rising[base + 6]
    let top = rising[base + 7]
    echo "rising_bm3_ns_$&level = $&bm3"
    echo "rising_bm2_ns_$&level = $&bm2"
    echo "rising_bm1_ns_$&level = $&bm1"
    echo "rising_bm0_ns_$&level = $&bm0"
    echo "rising_bi_ns_$&level = $&bi"
    echo "rising_vs_ns_$&level = $&vs"
    echo "rising_source_ns_$&level = $&pin"
    echo "rising_top_ns_$&level = $&top"
    let bm3 = falling[base]
    let bm2 = falling[base + 1]
    let bm1 = falling[base + 2]
    let bm0 = falling[base + 3]
    let bi = falling[base + 4]
    let vs = falling[base + 5]
    let pin = falling[base + 6]
    let top = falling[base + 7]
    echo "falling_bm3_ns_$&level = $&bm3"
    echo "falling_bm2_ns_$&level = $&bm2"
    echo "falling_bm1_ns_$&level = $&bm1"
    echo "falling_bm0_ns_$&level = $&bm0"
    echo "falling_bi_ns_$&level = $&bi"
    echo "falling_vs_ns_$&level = $&vs"
    echo "falling_source_ns_$&level = $&pin"
    echo "falling_top_ns_$&level = $&top"
    let bm3 = held[base] * 1e3
    let bm2 = held[base + 1] * 1e3
    let bm1 = held[base + 2] * 1e3
    let bm0 = held[base + 3] * 1e3
    let bi = held[base + 4] * 1e3
    let vs = held[base + 5] * 1e3
    let pin = held[base + 6] * 1e3
    let top = held[base + 7] * 1e3
    echo "held_bm3_mv_$&level = $&bm3"
    echo "held_bm2_mv_$&level = $&bm2"
    echo "held_bm1_mv_$&level = $&bm1"
    echo "held_bm0_mv_$&level = $&bm0"
    echo "held_bi_mv_$&level = $&bi"
    echo "held_vs_mv_$&level = $&vs"
    echo "held_source_mv_$&level = $&pin"
    echo "held_top_mv_$&level = $&top"
    let level = level + 1
  end
else
  echo "tracking: $&missing measures did not fire"
end
.endc

.end
