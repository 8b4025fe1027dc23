Comparator noise estimate
* ngspice has no periodic noise analysis, so noise_uv_rms is an estimate.
* The preamplifier runs continuously, so its noise is taken from .noise with
* the latch held in reset: the output noise between pre_p and pre_n,
* integrated from 1 kHz to 10 GHz, over the preamplifier's gain at 1 kHz.
* The latch's own noise, divided by that gain, is left out.

.include circuits/comparator.spice

* supplies
VDDA vdda 0 {vdd}

* inputs at the common mode, the P side carries the AC drive
VINP inp 0 DC 0.5 AC 1
VINN inn 0 DC 0.5

* strobe and sample held low, latch in reset, its output loaded by a kit buffer
VSTB strobe 0 0
VSMP sample 0 0
VSLP sleep 0 0
XDUT inp inn strobe sample sleep comp_p comp_n vdda 0 comparator
XBUFP outp comp_p vdda 0 sg13g2_buf_1
XBUFN outn comp_n vdda 0 sg13g2_buf_1
.nodeset v(comp_p)=0 v(comp_n)={vdd}

.control
* take the preamplifier gain at 1 kHz
ac dec 1 1k 1k
let gain = abs(v(xdut.pre_p)-v(xdut.pre_n))

* take the output noise over the whole band
noise v(xdut.pre_p,xdut.pre_n) VINP dec 20 1k 10g
setplot noise2
let output_uv = 1e6*onoise_total

* refer it to the input
setplot const
let preamp_gain = ac1.gain
let noise_uv_rms = noise2.output_uv/preamp_gain
let noise_lsb_rms = noise_uv_rms/7150
echo "preamp_gain = $&preamp_gain"
echo "noise_uv_rms = $&noise_uv_rms"
echo "noise_lsb_rms = $&noise_lsb_rms"
quit
.endc
.end
