parsa leakage: power-down current of each leaf on its own supply

.include spice/dac.spice

.param lsb={vref/256}

* power-down levels, as the logic holds them: sample, dac and comp_clk low,
* top_rst and pd high, trim code 4
vpd pd_source 0 {vdd}
rpd pd_source pd 1k
vtop top_source 0 {vdd}
rtop top_source top_rst 1k
vlow low_source 0 0
rlow low_source low 1k
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

vref vref_source 0 {vref}
rref vref_source vref 10
vin vin_source 0 {128.5*lsb}
rin vin_source vin 1k

* one supply a leaf
vdd_sample vdd_sample 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vdd_reset vdd_reset 0 {vdd}
vdd_preamp vdd_preamp 0 {vdd}
vdd_latch vdd_latch 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

xsample vin vs low vdd_sample 0 sample_switch
xarray vx vl vn bm3 bm2 bm1 bm0 bi bl3 bl2 bl1 bl0 tb2 tb1 tb0 0 cap_array
* one driver is measured on bm3, the other eight share vdda with it below
xdrive_bm3 bm3 low low vs vref vdd_driver 0 pd bp_driver units=8
xdrive_bm2 bm2 low low vs vref vdd_others 0 pd bp_driver units=4
xdrive_bm1 bm1 low low vs vref vdd_others 0 pd bp_driver units=2
xdrive_bm0 bm0 low low vs vref vdd_others 0 pd bp_driver units=1
xdrive_bi bi 0 low vs vref vdd_others 0 pd bp_driver units=1
xdrive_bl3 bl3 low 0 0 vref vdd_others 0 0 bp_driver units=1
xdrive_bl2 bl2 low 0 0 vref vdd_others 0 0 bp_driver units=1
xdrive_bl1 bl1 low 0 0 vref vdd_others 0 0 bp_driver units=1
xdrive_bl0 bl0 low 0 0 vref vdd_others 0 0 bp_driver units=1
vdd_others vdd_others 0 {vdd}
xreset vx vn vl vcm top_rst vdd_reset 0 top_reset
xtrim tb2 tb1 tb0 trim2 trim1 trim0 0 trim_switch
xpreamp vx vn outp outn vbp pd vdd_preamp 0 preamp
xlatch outp outn comp low vdd_latch 0 latch
xbias pd vbp vcm vdd_bias 0 bias
xload_comp comp 0 cparasitic c=5f

.control
save i(vdd_sample) i(vdd_driver) i(vdd_others) i(vdd_reset) i(vdd_preamp) i(vdd_latch) i(vdd_bias) i(vref)
tran 1n 3u 0 5n

* supply currents flow out of the sources, so they read negative
let i_sample = 1
let i_driver = 1
let i_others = 1
let i_reset = 1
let i_preamp = 1
let i_latch = 1
let i_bias = 1
let i_vref = 1
meas tran i_sample avg i(vdd_sample) from=2u to=3u
meas tran i_driver avg i(vdd_driver) from=2u to=3u
meas tran i_others avg i(vdd_others) from=2u to=3u
meas tran i_reset avg i(vdd_reset) from=2u to=3u
meas tran i_preamp avg i(vdd_preamp) from=2u to=3u
meas tran i_latch avg i(vdd_latch) from=2u to=3u
meas tran i_bias avg i(vdd_bias) from=2u to=3u
meas tran i_vref avg i(vref) from=2u to=3u
if (i_sample lt 1) and (i_driver lt 1) and (i_others lt 1) and (i_reset lt 1) and (i_preamp lt 1) and (i_latch lt 1) and (i_bias lt 1) and (i_vref lt 1)
  let sample_switch_na = -i_sample * 1e9
  let bp_driver_na = -i_driver * 1e9
  let bp_drivers_nine_na = -(i_driver + i_others) * 1e9
  let top_reset_na = -i_reset * 1e9
  let preamp_na = -i_preamp * 1e9
  let latch_na = -i_latch * 1e9
  let bias_na = -i_bias * 1e9
  let vref_na = -i_vref * 1e9
  let leakage_total_na = sample_switch_na + bp_drivers_nine_na + top_reset_na + preamp_na + latch_na + bias_na + vref_na
  echo "sample_switch_na = $&sample_switch_na"
  echo "bp_driver_na = $&bp_driver_na"
  echo "bp_drivers_nine_na = $&bp_drivers_nine_na"
  echo "top_reset_na = $&top_reset_na"
  echo "preamp_na = $&preamp_na"
  echo "latch_na = $&latch_na"
  echo "bias_na = $&bias_na"
  echo "vref_na = $&vref_na"
  echo "leakage_total_na = $&leakage_total_na"
else
  echo "a supply current was not measured: no figures"
end
.endc
.end
