preamplifier threshold at its inputs, with its bias and the latch as load

* supplies and static pins
vsupply vdda 0 {vdd}
rpd 0 pd 50
vclock comp_clk 0 0

vinp inp vcm dc 0
vinn inn vcm dc 0

xbias pd vbp vcm vdda 0 bias
xpreamp inp inn outp outn vbp pd vdda 0 preamp
xlatch outp outn comp comp_clk vdda 0 latch
xload comp 0 cparasitic c=5f

.control
save v(outp) v(outn)
dc vinp -30m 30m 0.2m
let difference = v(outp) - v(outn)

* a failed measure keeps its old value, so it starts far out of the sweep
let threshold = 1
meas dc threshold when difference=0 cross=1
if abs(threshold) lt 0.03
  let threshold_uv = threshold * 1e6
  echo "preamp_threshold_uv = $&threshold_uv"
else
  echo "preamp_offset: the outputs never balanced within 30 mV"
end
.endc

.end
