parsa path_resistance: on resistance of the sampling path against vin

* each switch is held on as in sampling and carries 1 mV between its terminals,
* with vin swept from 0 to vref in eleven points

.param vin=0
.csparam vrefv={vref}

vdda vdda 0 {vdd}
vref vref 0 {vref}
vsample sample 0 {vdd}
vin vin 0 {vin}

* transmission gate
vgate vs_gate vin 1m
xgate vin vs_gate sample vdda 0 sample_switch

* the vs switch of each sampled driver, dac low, sized to its plate
vdrive vs_drive vin 1m
xdrive_bm3 bm3 0 sample vin vref vdda 0 0 bp_driver units=8
xdrive_bm2 bm2 0 sample vin vref vdda 0 0 bp_driver units=4
xdrive_bm1 bm1 0 sample vin vref vdda 0 0 bp_driver units=2
xdrive_bm0 bm0 0 sample vin vref vdda 0 0 bp_driver units=1
xdrive_bi bi 0 sample vin vref vdda 0 0 bp_driver units=1
vbm3 bm3 vs_drive 0
vbm2 bm2 vs_drive 0
vbm1 bm1 vs_drive 0
vbm0 bm0 vs_drive 0
vbi bi vs_drive 0

.control
save v(vin) i(vgate) i(vbm3) i(vbm2) i(vbm1) i(vbm0) i(vbi)
let step = vrefv / 10
dc vin 0 $&vrefv $&step

* figures are named by vin in mV
let gate_kohm = 1m / abs(i(vgate)) / 1k
let bm3_kohm = 1m / abs(i(vbm3)) / 1k
let bm2_kohm = 1m / abs(i(vbm2)) / 1k
let bm1_kohm = 1m / abs(i(vbm1)) / 1k
let bm0_kohm = 1m / abs(i(vbm0)) / 1k
let bi_kohm = 1m / abs(i(vbi)) / 1k
let points = length(v(vin))
if points eq 11
  let index = 0
  repeat 11
    let millivolts = floor(v(vin)[index] * 1000 + 0.5)
    let gate = gate_kohm[index]
    let bm3 = bm3_kohm[index]
    let bm2 = bm2_kohm[index]
    let bm1 = bm1_kohm[index]
    let bm0 = bm0_kohm[index]
    let bi = bi_kohm[index]
    echo "gate_kohm_$&millivolts = $&gate"
    echo "bm3_kohm_$&millivolts = $&bm3"
    echo "bm2_kohm_$&millivolts = $&bm2"
    echo "bm1_kohm_$&millivolts = $&bm1"
    echo "bm0_kohm_$&millivolts = $&bm0"
    echo "bi_kohm_$&millivolts = $&bi"
    let index = index + 1
  end
else
  echo "path_resistance: $&points sweep points, not 11: no figure"
end
.endc
.end
