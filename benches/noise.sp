* noise: input-referred noise of the preamplifier from .noise, with the latch as its load

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vcommon common 0 {vcm}
rcommon common vcm 200
* The top plate is a capacitor held at vcm, so the input is driven without a resistor.
vinput top 0 dc {vcm} ac 1

* COMPARATOR
* lclk low holds the StrongARM in precharge, where its inputs load the preamplifier as they do
* until the latch edge.
xbias vbp vdda 0 bias
xpreamp top vcm outp outn vbp vdda 0 preamp
xlatch outp outn 0 cmp vdda 0 latch
cwire_p outp 0 2f
cwire_n outn 0 2f

* The total output noise over 1 kHz to 100 GHz, divided by the low-frequency gain, is the
* noise that the latch samples at its edge. The latch's own noise is left out.
.control
set num_threads=1
ac lin 1 1k 1k
let gain = abs(v(outp) - v(outn))
let preamp_gain = mean(gain)
set gain_keep = "$&preamp_gain"
noise v(outp, outn) vinput dec 20 1k 100G
setplot noise2
let noise_mv = onoise_total/$gain_keep*1e3
let preamp_gain = $gain_keep
print noise_mv preamp_gain
.endc
.end
