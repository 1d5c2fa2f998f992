sar_logic through d_cosim: cycle table, wake count and power-down entry

.include spice/parsa.spice

.param period=62.5n
.csparam vth={vdd/2}
.csparam period={period}

vddd vddd 0 {vdd}
vssd vssd 0 0

* clk at 16 MHz through 50 ohm. It stops low from 10.54 us to 11.6 us,
* the stop and the restart falling in its low phase.
vclk_free clk_free 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
vclk_run clk_run 0 pwl(0 1 10.54u 1 10.5402u 0 11.6u 0 11.6002u 1)
bclk clk_source 0 v = v(clk_free) * v(clk_run)
rclk clk_source clk 50

* reset released at 200 ns. pd pulses at 5.265 us with clk running (while
* comp_clk is high) and at 10.54 us, when clk stops.
vrst_n rst_n_source 0 pwl(0 0 200n 0 200.2n {vdd})
rrst_n rst_n_source rst_n 1k
vpd pd_source 0 pwl(0 0 5.265u 0 5.2652u {vdd} 6.3u {vdd} 6.3002u 0
+ 10.54u 0 10.5402u {vdd} 11.6u {vdd} 11.6002u 0)
rpd pd_source pd 1k

* comp high through every other cycle, 5 ns after the rising edge
vcomp comp_source 0 pulse(0 {vdd} 5n 200p 200p {period-200p} {2*period})
rcomp comp_source comp 1k

xlogic clk rst_n pd comp sample top_rst comp_clk pd_a dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code7 code6 code5 code4 code3 code2 code1 code0 ready new_code vddd vssd parsa_logic

* bench readout
bcode code_value 0 v = (v(code7) > {vdd/2} ? 128 : 0) + (v(code6) > {vdd/2} ? 64 : 0)
+ + (v(code5) > {vdd/2} ? 32 : 0) + (v(code4) > {vdd/2} ? 16 : 0) + (v(code3) > {vdd/2} ? 8 : 0)
+ + (v(code2) > {vdd/2} ? 4 : 0) + (v(code1) > {vdd/2} ? 2 : 0) + (v(code0) > {vdd/2} ? 1 : 0)
bdac dac_sum 0 v = v(dac7) + v(dac6) + v(dac5) + v(dac4) + v(dac3) + v(dac2) + v(dac1) + v(dac0)

.control
save v(clk) v(rst_n) v(pd) v(sample) v(top_rst) v(comp_clk) v(pd_a) v(ready)
+ v(code_value) v(dac_sum)
tran 0.1n 15.4u

let missing = 0

* every measure starts at -1, because a failed one keeps its old value
let t_rst_release = -1
let t_pd_a_fall = -1
let t_top_rst_fall1 = -1
let t_sample_rise2 = -1
let t_top_rst_fall2 = -1
let t_sample_fall2 = -1
let t_sample_rise3 = -1
let t_comp_clk_rise = -1
let t_comp_clk_fall = -1
let t_ready1 = -1
let code1 = -1
meas tran t_rst_release when v(rst_n)=vth rise=1
meas tran t_pd_a_fall when v(pd_a)=vth fall=1
meas tran t_top_rst_fall1 when v(top_rst)=vth fall=1
meas tran t_sample_rise2 when v(sample)=vth rise=2
meas tran t_top_rst_fall2 when v(top_rst)=vth fall=2
meas tran t_sample_fall2 when v(sample)=vth fall=2
meas tran t_sample_rise3 when v(sample)=vth rise=3
meas tran t_comp_clk_rise when v(comp_clk)=vth rise=1
meas tran t_comp_clk_fall when v(comp_clk)=vth fall=1
meas tran t_ready1 when v(ready)=vth rise=1
meas tran code1 find v(code_value) at=4.2u

* pd with clk running
let t_pd1 = -1
let t_pd1_release = -1
let t_pd1_pd_a = -1
let t_pd1_comp_clk = -1
let t_pd1_ready_low = -1
let t_ready2 = -1
let code2 = -1
meas tran t_pd1 when v(pd)=vth rise=1
meas tran t_pd1_release when v(pd)=vth fall=1
meas tran t_pd1_pd_a when v(pd_a)=vth rise=1 td=5u
meas tran t_pd1_comp_clk when v(comp_clk)=vth fall=1 td=5.26u
meas tran t_pd1_ready_low when v(ready)=vth fall=1
meas tran t_ready2 when v(ready)=vth rise=1 td=6.3u
meas tran code2 find v(code_value) at=10.2u

* pd with clk stopped
let t_pd2 = -1
let t_pd2_release = -1
let t_pd2_pd_a = -1
let t_pd2_ready_low = -1
let t_pd2_pd_a_fall = -1
let t_pd2_top_rst_fall = -1
let t_ready3 = -1
let code3 = -1
let stop_dac_max = -1
let stop_sample_max = -1
let stop_comp_clk_max = -1
let stop_top_rst_min = -1
let stale_ready_max = -1
meas tran t_pd2 when v(pd)=vth rise=2
meas tran t_pd2_release when v(pd)=vth fall=2
meas tran t_pd2_pd_a when v(pd_a)=vth rise=1 td=10.5u
meas tran t_pd2_ready_low when v(ready)=vth fall=1 td=10.5u
meas tran t_pd2_pd_a_fall when v(pd_a)=vth fall=1 td=11.6u
meas tran t_pd2_top_rst_fall when v(top_rst)=vth fall=1 td=11.6u
meas tran t_ready3 when v(ready)=vth rise=1 td=11.6u
meas tran code3 find v(code_value) at=15.3u
meas tran stop_dac_max max v(dac_sum) from=10.542u to=11.6u
meas tran stop_sample_max max v(sample) from=10.542u to=11.6u
meas tran stop_comp_clk_max max v(comp_clk) from=10.542u to=11.6u
meas tran stop_top_rst_min min v(top_rst) from=10.542u to=11.6u

foreach name t_rst_release t_pd_a_fall t_top_rst_fall1 t_sample_rise2 t_top_rst_fall2 t_sample_fall2 t_sample_rise3 t_comp_clk_rise t_comp_clk_fall t_ready1 code1 t_pd1 t_pd1_release t_pd1_pd_a t_pd1_comp_clk t_pd1_ready_low t_ready2 code2 t_pd2 t_pd2_release t_pd2_pd_a t_pd2_ready_low t_pd2_pd_a_fall t_pd2_top_rst_fall t_ready3 code3 stop_dac_max stop_sample_max stop_comp_clk_max stop_top_rst_min
  if $name < 0
    echo measure $name did not fire
    let missing = missing + 1
  end
end

if missing = 0
  let stale_from = t_pd2_ready_low + 1n
  let stale_to = t_ready3 - 1n
  meas tran stale_ready_max max v(ready) from=$&stale_from to=$&stale_to

  * comp_clk rising edges between the sampling instant and the next window
  * gt and lt, because > on a control line redirects output
  let comp_clk_high = v(comp_clk) gt vth
  let last = length(comp_clk_high) - 1
  let window = (time gt t_top_rst_fall2) * (time lt t_sample_rise3)
  let rises = (comp_clk_high[1,last] - comp_clk_high[0,last-1]) gt 0.5
  let comp_clk_pulses = mean(rises * window[1,last]) * last

  let sample_window_ns = (t_top_rst_fall2 - t_sample_rise2) / 1n
  let sample_after_reset_ns = (t_sample_fall2 - t_top_rst_fall2) / 1n
  let conversion_ns = (t_sample_rise3 - t_sample_rise2) / 1n
  let comp_clk_high_ns = (t_comp_clk_fall - t_comp_clk_rise) / 1n
  let wake_cycles = floor((t_top_rst_fall1 - t_pd_a_fall) / period + 0.5) - 6
  let ready_after_reset_us = (t_ready1 - t_rst_release) / 1u
  let pd_entry_pd_a_ns = (t_pd1_pd_a - t_pd1) / 1n
  let pd_entry_comp_clk_ns = (t_pd1_comp_clk - t_pd1) / 1n
  let pd_entry_ready_ns = (t_pd1_ready_low - t_pd1) / 1n
  let ready_after_pd_us = (t_ready2 - t_pd1_release) / 1u
  let stopped_entry_pd_a_ns = (t_pd2_pd_a - t_pd2) / 1n
  let stopped_entry_ready_ns = (t_pd2_ready_low - t_pd2) / 1n
  let stopped_wake_cycles = floor((t_pd2_top_rst_fall - t_pd2_pd_a_fall) / period + 0.5) - 6
  let ready_after_stop_us = (t_ready3 - t_pd2_release) / 1u

  echo "sample_window_ns = $&sample_window_ns"
  echo "sample_after_reset_ns = $&sample_after_reset_ns"
  echo "conversion_ns = $&conversion_ns"
  echo "comp_clk_pulses = $&comp_clk_pulses"
  echo "comp_clk_high_ns = $&comp_clk_high_ns"
  echo "wake_cycles = $&wake_cycles"
  echo "ready_after_reset_us = $&ready_after_reset_us"
  echo "code_after_reset = $&code1"
  echo "pd_entry_pd_a_ns = $&pd_entry_pd_a_ns"
  echo "pd_entry_comp_clk_ns = $&pd_entry_comp_clk_ns"
  echo "pd_entry_ready_ns = $&pd_entry_ready_ns"
  echo "ready_after_pd_us = $&ready_after_pd_us"
  echo "code_after_pd = $&code2"
  echo "stopped_entry_pd_a_ns = $&stopped_entry_pd_a_ns"
  echo "stopped_entry_ready_ns = $&stopped_entry_ready_ns"
  echo "stopped_dac_max_v = $&stop_dac_max"
  echo "stopped_sample_max_v = $&stop_sample_max"
  echo "stopped_comp_clk_max_v = $&stop_comp_clk_max"
  echo "stopped_top_rst_min_v = $&stop_top_rst_min"
  echo "stopped_wake_cycles = $&stopped_wake_cycles"
  echo "ready_after_stop_us = $&ready_after_stop_us"
  echo "stale_ready_max_v = $&stale_ready_max"
  echo "code_after_stop = $&code3"
end
echo "measures_missing = $&missing"
.endc

.end
