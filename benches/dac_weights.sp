dac bit weights at one trim code, with the real drivers

.include spice/dac.spice

.param trim=4
.param vcm=0.4
.options method=gear reltol=1e-4

.csparam vref={vref}
.csparam trim={trim}

* supplies, reference and common mode
vdda vdda 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 10
vcm_source vcm_in 0 {vcm}
rcm vcm_in vcm 5k

* static trim pins
vtrim2 trim2 0 {vdd*floor(trim/4)}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}

* nine phases of 250 ns. each samples vs, opens the top plates at 150 ns, then at 180 ns
* drops the input plates and raises one dac bit, as the msb trial does. the sampled vs
* is near the bit's ideal weight, so vx returns to its sampled value within the bit's
* error and every weight is read near vcm, where the comparator decides. phase 0 raises
* no bit and only scales the lsb. the sampled level is read from the plates as the top
* plates open, because the gate current of the sampling switches moves vs off its source.
vs_source vs_in 0 pwl(0 {vref*128/256} 500n {vref*128/256} 500.2n {vref*64/256}
+ 750n {vref*64/256} 750.2n {vref*32/256} 1000n {vref*32/256} 1000.2n {vref*16/256}
+ 1250n {vref*16/256} 1250.2n {vref*8/256} 1500n {vref*8/256} 1500.2n {vref*4/256}
+ 1750n {vref*4/256} 1750.2n {vref*2/256} 2000n {vref*2/256} 2000.2n {vref*1/256})
rvs vs_in vs 1k
vtop top_rst 0 pulse({vdd} 0 150n 0.2n 0.2n 99.8n 250n)
vsample sample 0 pulse({vdd} 0 180n 0.2n 0.2n 69.6n 250n)
vdac7 dac7 0 pwl(0 0 430n 0 430.2n {vdd} 500n {vdd} 500.2n 0)
vdac6 dac6 0 pwl(0 0 680n 0 680.2n {vdd} 750n {vdd} 750.2n 0)
vdac5 dac5 0 pwl(0 0 930n 0 930.2n {vdd} 1000n {vdd} 1000.2n 0)
vdac4 dac4 0 pwl(0 0 1180n 0 1180.2n {vdd} 1250n {vdd} 1250.2n 0)
vdac3 dac3 0 pwl(0 0 1430n 0 1430.2n {vdd} 1500n {vdd} 1500.2n 0)
vdac2 dac2 0 pwl(0 0 1680n 0 1680.2n {vdd} 1750n {vdd} 1750.2n 0)
vdac1 dac1 0 pwl(0 0 1930n 0 1930.2n {vdd} 2000n {vdd} 2000.2n 0)
vdac0 dac0 0 pwl(0 0 2180n 0 2180.2n {vdd} 2250n {vdd} 2250.2n 0)

xdut vx vn vl vs vref vcm sample top_rst 0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim2 trim1 trim0 vdda 0 dac

* preamplifier input pair as the load on vx and vn
itail vdda tail 10u
xload_x 0 vx tail vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_n 0 vn tail vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
save v(vx) v(vs) xdut.bm3 xdut.bm2 xdut.bm1 xdut.bm0 xdut.bi
tran 1n 2250n 0 5n
let sampled_plates = (8 * v(xdut.bm3) + 4 * v(xdut.bm2) + 2 * v(xdut.bm1) + v(xdut.bm0) + v(xdut.bi)) / 16

* a failed measure keeps its old value, so each starts far out of range
let missing = 0
let plate = -10
let held = -10
let dropped = -10
meas tran plate find sampled_plates at=150n
meas tran held find v(vx) at=175n
meas tran dropped find v(vx) at=245n
if plate < -5 or held < -5 or dropped < -5
  let missing = missing + 1
end
let lsb = (held - dropped) / (256 * plate / vref)

let weight = vector(8)
let settle = vector(8)
let index = 0
while index < 8
  let start = 250n * (index + 1)
  let t_open = start + 150n
  let t_held = start + 175n
  let t_check = start + 211n
  let t_final = start + 245n
  let sampled = -10
  let held = -10
  let check = -10
  let final = -10
  meas tran sampled find sampled_plates at=$&t_open
  meas tran held find v(vx) at=$&t_held
  meas tran check find v(vx) at=$&t_check
  meas tran final find v(vx) at=$&t_final
  if sampled < -5 or held < -5 or check < -5 or final < -5
    let missing = missing + 1
  end
  let weight[index] = 256 * sampled / vref + (final - held) / lsb
  let settle[index] = abs(check - final) / lsb
  let index = index + 1
end

let w_bm3 = weight[0]
let w_bm2 = weight[1]
let w_bm1 = weight[2]
let w_bm0 = weight[3]
let w_bl3 = weight[4]
let w_bl2 = weight[5]
let w_bl1 = weight[6]
let w_bl0 = weight[7]
let w_bi = 256 - w_bm3 - w_bm2 - w_bm1 - w_bm0

* rollover steps from code 16m - 1 to 16m, m = 1 to 15
let lsb_half = w_bl3 + w_bl2 + w_bl1 + w_bl0
let worst = 0
let first = 0
let m = 1
while m < 16
  let upper = 0
  let lower = 0
  let high = m
  let low = m - 1
  let bit = 0
  while bit < 4
    let upper = upper + weight[3 - bit] * (high - 2 * floor(high / 2))
    let lower = lower + weight[3 - bit] * (low - 2 * floor(low / 2))
    let high = floor(high / 2)
    let low = floor(low / 2)
    let bit = bit + 1
  end
  let step = upper - lower - lsb_half
  if m = 1
    let first = step
  end
  if abs(step - 1) > abs(worst)
    let worst = step - 1
  end
  let m = m + 1
end

let lsb_mv = lsb * 1000
let driver_settle_lsb = vecmax(settle)

if missing = 0
  echo "trim_code = $&trim"
  echo "lsb_vx_mv = $&lsb_mv"
  echo "w_bm3 = $&w_bm3"
  echo "w_bm2 = $&w_bm2"
  echo "w_bm1 = $&w_bm1"
  echo "w_bm0 = $&w_bm0"
  echo "w_bi = $&w_bi"
  echo "w_bl3 = $&w_bl3"
  echo "w_bl2 = $&w_bl2"
  echo "w_bl1 = $&w_bl1"
  echo "w_bl0 = $&w_bl0"
  echo "rollover_step_lsb = $&first"
  echo "rollover_error_lsb = $&worst"
  echo "driver_settle_lsb = $&driver_settle_lsb"
else
  echo "dac_weights: $&missing measures did not fire"
end
.endc

.end
