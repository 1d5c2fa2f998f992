array_weights: bit weights of the array alone by charge sharing, at every trim code

* the bottom-plate buses step by vref one after another, 10 ns apart, while the top
* plates float. vx carries no device and the capacitors are linear, so each step of vx
* is that bus's weight.
vbm3 bm3 0 pwl(0 0 10n 0 11n {vref})
vbm2 bm2 0 pwl(0 0 20n 0 21n {vref})
vbm1 bm1 0 pwl(0 0 30n 0 31n {vref})
vbm0 bm0 0 pwl(0 0 40n 0 41n {vref})
vbi bi 0 pwl(0 0 50n 0 51n {vref})
vbl3 bl3 0 pwl(0 0 60n 0 61n {vref})
vbl2 bl2 0 pwl(0 0 70n 0 71n {vref})
vbl1 bl1 0 pwl(0 0 80n 0 81n {vref})
vbl0 bl0 0 pwl(0 0 90n 0 91n {vref})

* vl and the trim plates carry the junctions that the converter puts on them: the off
* vl reset of top_reset and the three switches of trim_switch, at their sizes there
xvl_reset vl 0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswitch2 tb2 trim2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswitch1 tb1 trim1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswitch0 tb0 trim0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* floating top plates; the resistors only set the operating point
rvx vx 0 1T
rvl vl 0 1T
rvn vn 0 1T

xdut vx vl vn bm3 bm2 bm1 bm0 bi bl3 bl2 bl1 bl0 tb2 tb1 tb0 0 cap_array

.csparam supply={vdd}

.control
save v(vx)
set numdgt=9

* a failed measure keeps its old value, so each starts far out of range. Every tran
* opens a plot of its own, so what must outlast the loop is made before it.
let missing = 0
let weight_4 = vector(9)
let first = 0
let worst = 0
let worst_size = 0
let code = 0
while code < 8
  let level2 = supply * floor(code / 4)
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = supply * (code - 2 * floor(code / 2))
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  tran 0.1n 100n 0 0.5n

  let missed = 0
  let delta = vector(9)
  let index = 0
  while index < 9
    let t_before = 10n * (index + 1) - 1n
    let t_after = 10n * (index + 1) + 6n
    let before = -10
    let after = -10
    meas tran before find v(vx) at=$&t_before
    meas tran after find v(vx) at=$&t_after
    if before < -5 or after < -5
      let missed = missed + 1
    end
    let delta[index] = after - before
    let index = index + 1
  end

  * 256 LSB is the step of the five input buses together, as when vin is sampled
  let input = delta[0] + delta[1] + delta[2] + delta[3] + delta[4]
  if input le 0
    let missed = missed + 1
    let input = 1
  end
  let weight = 256 * delta / input
  let w_bm3 = weight[0]
  let w_bm2 = weight[1]
  let w_bm1 = weight[2]
  let w_bm0 = weight[3]
  let w_bl3 = weight[5]
  let w_bl2 = weight[6]
  let w_bl1 = weight[7]
  let w_bl0 = weight[8]
  if missed = 0
    let w_bm3_t$&code = w_bm3
    let w_bm2_t$&code = w_bm2
    let w_bm1_t$&code = w_bm1
    let w_bm0_t$&code = w_bm0
    let w_bl3_t$&code = w_bl3
    let w_bl2_t$&code = w_bl2
    let w_bl1_t$&code = w_bl1
    let w_bl0_t$&code = w_bl0
    print w_bm3_t$&code w_bm2_t$&code w_bm1_t$&code w_bm0_t$&code
    print w_bl3_t$&code w_bl2_t$&code w_bl1_t$&code w_bl0_t$&code
  end
  let missing = missing + missed

  * rollover steps from code 16m - 1 to 16m, m = 1 to 15, at trim code 4
  if code = 4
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
    let weight_4 = weight
  end
  let code = code + 1
end

if missing = 0
  let w_bm3 = weight_4[0]
  let w_bm2 = weight_4[1]
  let w_bm1 = weight_4[2]
  let w_bm0 = weight_4[3]
  let w_bi = weight_4[4]
  let w_bl3 = weight_4[5]
  let w_bl2 = weight_4[6]
  let w_bl1 = weight_4[7]
  let w_bl0 = weight_4[8]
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
