sampling path settling at one input voltage

.include spice/dac.spice

.param vin=0.65
.param vcm=0.4
.param start=50n
.options method=gear reltol=1e-4

.csparam vref={vref}
.csparam vin={vin}

* supplies, reference, common mode and input
vdda vdda 0 {vdd}
vref_source vref_in 0 {vref}
rref vref_in vref 10
vcm_source vcm_in 0 {vcm}
rcm vcm_in vcm 5k
vin_source vin_in 0 {vin}
rin vin_in vin 1k

* trim code 4
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* the plates first take the opposite extreme, as the last trials of a conversion at the
* other end of the range would leave them, and vs keeps that extreme. dac7 rises at 25 ns
* in every run so that its step scales one lsb at vx. one clock after the msb trial,
* dac7 falls and dac6 rises, so both drivers switch between vref and vssa directly.
.param previous={vin < 0.5 ? 1 : 0}
.ic v(vs)={vref*previous}
vtop top_rst 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 {start} 0 {start+0.2n} {vdd}
+ {start+375n} {vdd} {start+375.2n} 0)
vsample sample 0 pwl(0 0 {start} 0 {start+0.2n} {vdd} {start+406n} {vdd} {start+406.2n} 0)
vdac7 dac7 0 pwl(0 0 25n 0 25.2n {vdd} 40n {vdd} 40.2n {vdd*previous}
+ {start} {vdd*previous} {start+0.2n} 0 {start+406n} 0 {start+406.2n} {vdd}
+ {start+468.5n} {vdd} {start+468.7n} 0)
vdac6 dac6 0 pwl(0 {vdd*previous} {start} {vdd*previous}
+ {start+0.2n} 0 {start+468.5n} 0 {start+468.7n} {vdd})
vdac5 dac5 0 pwl(0 {vdd*previous} {start} {vdd*previous}
+ {start+0.2n} 0)
vdac4 dac4 0 pwl(0 {vdd*previous} {start} {vdd*previous}
+ {start+0.2n} 0)
vdac3 dac3 0 pwl(0 {vdd*previous} {start} {vdd*previous} {start+0.2n} 0)
vdac2 dac2 0 pwl(0 {vdd*previous} {start} {vdd*previous} {start+0.2n} 0)
vdac1 dac1 0 pwl(0 {vdd*previous} {start} {vdd*previous} {start+0.2n} 0)
vdac0 dac0 0 pwl(0 {vdd*previous} {start} {vdd*previous} {start+0.2n} 0)

xswitch vin vs sample vdda 0 sample_switch
xdut vx vn vl vs vref vcm sample top_rst 0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim2 trim1 trim0 vdda 0 dac

* preamplifier input pair as the load on vx and vn
itail vdda tail 10u
xload_x 0 vx tail vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload_n 0 vn tail vdda sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* settling watch on the msb plate and on vx against vn, up to the sampling instant
bplate plate_error 0 v = time < {start+375n} ? abs(v(xdut.bm3) - {vin}) * 256 / {vref} : 0
btop top_error 0 v = time < {start+375n} ? abs(v(vx) - v(vn)) * 256 / {vref} : 0

.csparam t_start={start}
.csparam t_stop={start+560n}
.csparam t_sample={start+375n}
.csparam t_open={start+400n}
.csparam t_check={start+406n+31n}
.csparam t_final={start+406n+60n}
.csparam t_trial={start+406n}
.csparam t_next={start+468.5n}
.csparam half={vdd/2}

.control
save v(vx) v(vn) v(vl) v(vs) v(plate_error) v(top_error)
+ xdut.bm3 xdut.bm2 xdut.bm1 xdut.bm0 xdut.bi
+ xdut.xdrive_bm3.ref_gate xdut.xdrive_bm3.ground_gate xdut.xdrive_bm3.pass_gate_n
+ xdut.xdrive_bm2.ref_gate xdut.xdrive_bm2.ground_gate xdut.xdrive_bm2.pass_gate_n
tran 1n $&t_stop 0 2n

* a failed measure keeps its old value, so each starts far out of range
let missing = 0
let x_low = -10
let x_high = -10
meas tran x_low find v(vx) at=24n
meas tran x_high find v(vx) at=39n
let plate3 = -10
let plate2 = -10
let plate1 = -10
let plate0 = -10
let plate_input = -10
let x_sampled = -10
let n_sampled = -10
let l_sampled = -10
meas tran plate3 find v(xdut.bm3) at=$&t_sample
meas tran plate2 find v(xdut.bm2) at=$&t_sample
meas tran plate1 find v(xdut.bm1) at=$&t_sample
meas tran plate0 find v(xdut.bm0) at=$&t_sample
meas tran plate_input find v(xdut.bi) at=$&t_sample
meas tran x_sampled find v(vx) at=$&t_sample
meas tran n_sampled find v(vn) at=$&t_sample
meas tran l_sampled find v(vl) at=$&t_sample
let plate_settled = -10
let top_settled = -10
meas tran plate_settled when v(plate_error)=0.25 cross=last
meas tran top_settled when v(top_error)=0.25 cross=last
let x_open = -10
let n_open = -10
meas tran x_open find v(vx) at=$&t_open
meas tran n_open find v(vn) at=$&t_open
let check = -10
let final = -10
meas tran check find v(vx) at=$&t_check
meas tran final find v(vx) at=$&t_final

* break-before-make gaps at half supply on the switch gates
let pass_off3 = -10
let ref_on3 = -10
let pass_off2 = -10
let ground_on2 = -10
let ref_off3 = -10
let ground_on3 = -10
let ground_off2 = -10
let ref_on2 = -10
meas tran pass_off3 when v(xdut.xdrive_bm3.pass_gate_n)=$&half rise=1 from=$&t_trial
meas tran ref_on3 when v(xdut.xdrive_bm3.ref_gate)=$&half fall=1 from=$&t_trial
meas tran pass_off2 when v(xdut.xdrive_bm2.pass_gate_n)=$&half rise=1 from=$&t_trial
meas tran ground_on2 when v(xdut.xdrive_bm2.ground_gate)=$&half rise=1 from=$&t_trial
meas tran ref_off3 when v(xdut.xdrive_bm3.ref_gate)=$&half rise=1 from=$&t_next
meas tran ground_on3 when v(xdut.xdrive_bm3.ground_gate)=$&half rise=1 from=$&t_next
meas tran ground_off2 when v(xdut.xdrive_bm2.ground_gate)=$&half fall=1 from=$&t_next
meas tran ref_on2 when v(xdut.xdrive_bm2.ref_gate)=$&half fall=1 from=$&t_next
let gaps = vector(4)
let gaps[0] = ref_on3 - pass_off3
let gaps[1] = ground_on2 - pass_off2
let gaps[2] = ground_on3 - ref_off3
let gaps[3] = ref_on2 - ground_off2
let bbm_gap_ns = vecmin(gaps) * 1e9
let trial_delay_ns = (ref_on3 - t_trial) * 1e9

let measured = vector(24)
let measured[0] = x_low
let measured[1] = x_high
let measured[2] = plate3
let measured[3] = plate2
let measured[4] = plate1
let measured[5] = plate0
let measured[6] = plate_input
let measured[7] = x_sampled
let measured[8] = n_sampled
let measured[9] = l_sampled
let measured[10] = x_open
let measured[11] = n_open
let measured[12] = check
let measured[13] = final
let measured[14] = plate_settled
let measured[15] = top_settled
let measured[16] = pass_off3
let measured[17] = ref_on3
let measured[18] = pass_off2
let measured[19] = ground_on2
let measured[20] = ref_off3
let measured[21] = ground_on3
let measured[22] = ground_off2
let measured[23] = ref_on2
if vecmin(measured) < -5
  let missing = 1
end

* lsb at the plates and at vx, where the 8 units of dac7 carry 128 lsb
let lsb = vref / 256
let lsb_x = (x_high - x_low) / 128
let errors = vector(5)
let errors[0] = plate3 - vin
let errors[1] = plate2 - vin
let errors[2] = plate1 - vin
let errors[3] = plate0 - vin
let errors[4] = plate_input - vin
let weighted = (8 * errors[0] + 4 * errors[1] + 2 * errors[2] + errors[3] + errors[4]) / 16
let sample_error_lsb = abs(weighted) / lsb
let plate_error_lsb = vecmax(abs(errors)) / lsb
let top_error_lsb = abs(x_sampled - n_sampled) / lsb_x
let vl_reset_mv = l_sampled * 1000
let reset_offset_lsb = (x_open - n_open) / lsb_x
let trial_settle_lsb = abs(check - final) / lsb_x
let plate_settle_ns = (plate_settled - t_start) * 1e9
let top_settle_ns = (top_settled - t_start) * 1e9

if missing = 0
  echo "vin_v = $&vin"
  echo "sample_error_lsb = $&sample_error_lsb"
  echo "plate_error_lsb = $&plate_error_lsb"
  echo "top_error_lsb = $&top_error_lsb"
  echo "vl_reset_mv = $&vl_reset_mv"
  echo "reset_offset_lsb = $&reset_offset_lsb"
  echo "trial_settle_lsb = $&trial_settle_lsb"
  echo "plate_settle_ns = $&plate_settle_ns"
  echo "top_settle_ns = $&top_settle_ns"
  echo "bbm_gap_ns = $&bbm_gap_ns"
  echo "trial_delay_ns = $&trial_delay_ns"
else
  echo "sampling: a measure did not fire"
end
.endc

.end
