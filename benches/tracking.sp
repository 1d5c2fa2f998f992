sampling path tracking a slow ramp, up and down through the input range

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

* input ramp through 1 kohm, up then down at the same slope, past each end of the range so
* that the path tracks steadily at 0 and 1 V
vin_source vin_in 0 pwl(0 {low} {start} {low} {start + ramp} {high} {start + ramp + hold} {high}
+ {start + 2 * ramp + hold} {low})
rin vin_in vin 1k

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
tran 1n $&stop 0 10n

* each node's lag behind the source at levels 0 to 1 V, from its difference between the two
* ramps at the same source voltage, so that any static error cancels
let nodes = 8
let levels = 11
let lag = vector(88)
let missing = 0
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
    let lag[level * nodes + node] = (down - up) / (2 * slope) * 1e9
    let node = node + 1
  end
  let level = level + 1
end

* vx - vn rises with the plates' current, so its lag comes out negative
if missing = 0
  let level = 0
  while level < levels
    let vin_level = level / (levels - 1)
    let base = level * nodes
    let bm3 = lag[base]
    let bm2 = lag[base + 1]
    let bm1 = lag[base + 2]
    let bm0 = lag[base + 3]
    let bi = lag[base + 4]
    let vs = lag[base + 5]
    let source = lag[base + 6]
    let top = -lag[base + 7]
    echo "level_v_$&level = $&vin_level"
    echo "lag_bm3_ns_$&level = $&bm3"
    echo "lag_bm2_ns_$&level = $&bm2"
    echo "lag_bm1_ns_$&level = $&bm1"
    echo "lag_bm0_ns_$&level = $&bm0"
    echo "lag_bi_ns_$&level = $&bi"
    echo "lag_vs_ns_$&level = $&vs"
    echo "lag_source_ns_$&level = $&source"
    echo "lag_top_ns_$&level = $&top"
    let level = level + 1
  end
else
  echo "tracking: $&missing measures did not fire"
end
.endc

.end
