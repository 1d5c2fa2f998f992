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

* one vs switch a driver, dac low
vdrive vs_drive vin 1m
xdrive plate 0 sample vin vref vdda 0 bp_driver
vplate plate vs_drive 0

.control
save v(vin) i(vgate) i(vplate)
let step = vrefv / 10
dc vin 0 $&vrefv $&step

let gate_kohm = 1m / abs(i(vgate)) / 1k
let drive_kohm = 1m / abs(i(vplate)) / 1k
let points = length(v(vin))
if points eq 11
  let index = 0
  repeat 11
    let volts = v(vin)[index]
    let millivolts = floor(volts * 1000 + 0.5)
    let gate = gate_kohm[index]
    let drive = drive_kohm[index]
    echo "gate_kohm_$&millivolts = $&gate"
    echo "drive_kohm_$&millivolts = $&drive"
    let index = index + 1
  end
else
  echo "path_resistance: $&points sweep points, not 11: no figure"
end
.endc
.end
