bias start-up from a dead start, after pd release and during a supply ramp

* release: supply up, pd falls at 1 us
vsupply_a vdd_a 0 {vdd}
vpd_a pd_source_a 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rpd_a pd_source_a pd_a 50
xbias_a pd_a vbp_a vcm_a vdd_a 0 bias
xpreamp_a vx_a vn_a outp_a outn_a vbp_a pd_a vdd_a 0 preamp
xreset_a vx_a vn_a vl_a vcm_a vdd_a vdd_a 0 top_reset
xarray_a vx_a vl_a vn_a plates_a plates_a plates_a plates_a plates_a 0 0 0 0 tb2_a tb1_a tb0_a 0 cap_array
xtrim_a tb2_a tb1_a tb0_a vdd_a 0 0 0 trim_switch

* full-scale steps on the msb plates with the top plates held at vcm
vplates_a plates_source_a 0 pwl(0 0 3u 0 3.0002u {vref} 4.5u {vref} 4.5002u 0)
rplates_a plates_source_a plates_a 1k

* ramp: pd held low, supply rises from 0 to vdd by 1 us
vsupply_b vdd_b 0 pwl(0 0 1u {vdd})
rpd_b 0 pd_b 50
xbias_b pd_b vbp_b vcm_b vdd_b 0 bias
xpreamp_b vx_b vn_b outp_b outn_b vbp_b pd_b vdd_b 0 preamp
xreset_b vx_b vn_b vl_b vcm_b vdd_b vdd_b 0 top_reset
xarray_b vx_b vl_b vn_b 0 0 0 0 0 0 0 0 0 tb2_b tb1_b tb0_b 0 cap_array
xtrim_b tb2_b tb1_b tb0_b vdd_b 0 0 0 trim_switch

* a copy of the bias leaf's resistor, for its value at this corner
vsense rsense 0 0.05
xrsense rsense 0 0 rppd w=0.5e-6 l=96e-6 m=1 b=0

btemp temp_c 0 v=temper

.control
* the start-up probes need the schematic's device names
save v(xbias_a.vr) v(xbias_b.vr) i(vsense) v(temp_c) v(vcm_a)
+ @n.xbias_a.xm20.nsg13_lv_nmos[ids] @n.xbias_b.xm20.nsg13_lv_nmos[ids]
tran 2n 6u

* reference at the end
meas tran vr_a find v(xbias_a.vr) at=6u
meas tran vr_b find v(xbias_b.vr) at=6u
meas tran isense find i(vsense) at=6u
meas tran temp find v(temp_c) at=6u
meas tran startup_a find @n.xbias_a.xm20.nsg13_lv_nmos[ids] at=6u
meas tran startup_b find @n.xbias_b.xm20.nsg13_lv_nmos[ids] at=6u
let rbias = -0.05 / isense
let iref_a = vr_a / rbias
let iref_b = vr_b / rbias

* weak-inversion value, n near the kit's sg13_lv nmos slope factor at 1 uA
let n_slope = 1.3
let ut = 1.380649e-23 * (temp + 273.15) / 1.602177e-19
let ideal = n_slope * ut * ln(4) / rbias

* last exit from the 5% band, counted from pd release and from the end of the ramp
let error_a = abs(v(xbias_a.vr) - vr_a) - 0.05 * vr_a
let error_b = abs(v(xbias_b.vr) - vr_b) - 0.05 * vr_b
meas tran exit_a when error_a=0 cross=last
meas tran exit_b when error_b=0 cross=last
let settle_a = exit_a - 1e-6
let settle_b = exit_b - 1e-6
let settle_b = (settle_b + abs(settle_b)) / 2
let startup = (settle_a + settle_b + abs(settle_a - settle_b)) / 2

* vcm after release, and at the end of a 375 ns window after each step
meas tran vcm_rest find v(vcm_a) at=2.99u
meas tran vcm_sink find v(vcm_a) at=3.375u
meas tran vcm_rest2 find v(vcm_a) at=4.49u
meas tran vcm_source find v(vcm_a) at=4.875u
meas tran vcm_high max v(vcm_a) from=3u to=3.375u
meas tran vcm_low min v(vcm_a) from=4.5u to=4.875u
let vcm_error = abs(v(vcm_a) - vcm_rest) - 0.05
meas tran vcm_ready when vcm_error=0 cross=1 td=1u
let vcm_wake_us = (vcm_ready - 1e-6) * 1e6
let vcm_sink_mv = (vcm_sink - vcm_rest) * 1000
let vcm_source_mv = (vcm_source - vcm_rest2) * 1000
let vcm_sink_peak_mv = (vcm_high - vcm_rest) * 1000
let vcm_source_peak_mv = (vcm_low - vcm_rest2) * 1000
print vcm_wake_us vcm_sink_mv vcm_source_mv vcm_sink_peak_mv vcm_source_peak_mv

let ratio_a = iref_a / ideal
let ratio_b = iref_b / ideal
let branch = (abs(startup_a) + abs(startup_b) + abs(abs(startup_a) - abs(startup_b))) / 2
let iref_ua = iref_a * 1e6
let iref_ramp_ua = iref_b * 1e6
let ideal_ua = ideal * 1e6
let startup_branch_na = branch * 1e9
print iref_ua iref_ramp_ua ideal_ua startup_branch_na
if (abs(ratio_a - 1) < 0.25) and (abs(ratio_b - 1) < 0.25) and (branch < 0.01 * iref_a)
  let startup_us = startup * 1e6
  print startup_us
else
  echo "reference off its design point or start-up branch still on: no start-up time"
end
.endc
.end
