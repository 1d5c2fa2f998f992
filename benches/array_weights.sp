array_weights: bit weights of the array alone by charge sharing, trim code 4

* the bottom-plate buses step by vref one after another, 100 ns apart, while the
* top plates float. the capacitors are linear, so each step of vx is that bus's weight.
vbm3 bm3 0 pwl(0 0 100n 0 101n {vref})
vbm2 bm2 0 pwl(0 0 200n 0 201n {vref})
vbm1 bm1 0 pwl(0 0 300n 0 301n {vref})
vbm0 bm0 0 pwl(0 0 400n 0 401n {vref})
vbi bi 0 pwl(0 0 500n 0 501n {vref})
vbl3 bl3 0 pwl(0 0 600n 0 601n {vref})
vbl2 bl2 0 pwl(0 0 700n 0 701n {vref})
vbl1 bl1 0 pwl(0 0 800n 0 801n {vref})
vbl0 bl0 0 pwl(0 0 900n 0 901n {vref})

* trim code 4: tb2 held low as by its switch, tb1 and tb0 left floating
vtb2 tb2 0 0
rtb1 tb1 0 1T
rtb0 tb0 0 1T

* floating top plates; the resistors only set the operating point
rvx vx 0 1T
rvl vl 0 1T
rvn vn 0 1T

xdut vx vl vn bm3 bm2 bm1 bm0 bi bl3 bl2 bl1 bl0 tb2 tb1 tb0 0 cap_array

.control
save v(vx)
tran 0.5n 1000n 0 2n

* a failed measure keeps its old value, so each starts far out of range
let missing = 0
let delta = vector(9)
let index = 0
while index < 9
  let t_before = 100n * (index + 1) - 5n
  let t_after = 100n * (index + 1) + 60n
  let before = -10
  let after = -10
  meas tran before find v(vx) at=$&t_before
  meas tran after find v(vx) at=$&t_after
  if before < -5 or after < -5
    let missing = missing + 1
  end
  let delta[index] = after - before
  let index = index + 1
end

* 256 LSB is the step of the five input buses together, as when vin is sampled
let input = delta[0] + delta[1] + delta[2] + delta[3] + delta[4]
if input le 0
  let missing = missing + 1
  let input = 1
end
let weight = 256 * delta / input
let w_bm3 = weight[0]
let w_bm2 = weight[1]
let w_bm1 = weight[2]
let w_bm0 = weight[3]
let w_bi = weight[4]
let w_bl3 = weight[5]
let w_bl2 = weight[6]
let w_bl1 = weight[7]
let w_bl0 = weight[8]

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
let worst_size = abs(worst)

if missing = 0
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
  echo "rollover_signed_lsb = $&worst"
  echo "rollover_error_lsb = $&worst_size"
else
  echo "array_weights: $&missing measures did not fire"
end
.endc

.end
