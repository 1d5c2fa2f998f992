preamplifier gain, noise and offset at the decision point, with its bias and the latch as load

* supplies and static pins
vsupply vdda 0 {vdd}
rpd 0 pd 50
vclock comp_clk 0 0

* inputs at vcm, as the top plates sit after reset; the ac source drives inp alone
vinp inp vcm dc 0 ac 1
vinn inn vcm dc 0

xbias pd vbp vcm vdda 0 bias
xpreamp inp inn outp outn vbp pd vdda 0 preamp
xlatch outp outn comp comp_clk vdda 0 latch
xload comp 0 cparasitic c=5f

* a lone rppd strip of the bias, to show that the kit's resistor makes noise
irtest 0 rtest dc 1u
xrtest rtest 0 0 rppd w=0.5e-6 l=96e-6 m=1 b=0

.control
save all
op
let offset_out = v(outp) - v(outn)
let rtest_ohm = v(rtest) / 1u

ac dec 20 1k 100g
let gain = mag(v(outp) - v(outn))
meas ac gain_dc find gain at=1k
let corner_level = gain_dc / sqrt(2)
meas ac bandwidth when gain=corner_level fall=1

noise v(outp, outn) vinp dec 20 1k 100g
setplot noise2
let out_noise_uv = onoise_total * 1e6
setplot noise1
let spot = onoise_spectrum

noise v(rtest) vinp lin 1 1meg 1meg
let rtest_spot = onoise_spectrum

let offset_uv = op1.offset_out / ac1.gain_dc * 1e6
let input_noise_uv = noise2.out_noise_uv / ac1.gain_dc
let rtest_ohm = op1.rtest_ohm
let gain_value = ac1.gain_dc
let bandwidth_mhz = ac1.bandwidth / 1e6

echo "preamp_gain = $&gain_value"
echo "preamp_bandwidth_mhz = $&bandwidth_mhz"
echo "preamp_output_noise_uv = $&noise2.out_noise_uv"
echo "preamp_input_noise_uv = $&input_noise_uv"
echo "preamp_offset_uv = $&offset_uv"
echo "rppd_ohm = $&rtest_ohm"
echo "rppd_noise_v = $&rtest_spot"
.endc

.end
