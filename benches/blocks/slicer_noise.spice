slicer noise block testbench
.include spice/lasdemod_bias.spice
.include spice/lasdemod_slicer.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_buf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* KLU gives wrong .noise results in this ngspice, so the deck selects Sparse
.options sparse reltol=1e-4
.param cm=0.25 over=0.025
.csparam cm={cm} over={over}

* supply and bias
Vdd vdd 0 {vdd}
Xbias vbp vbn vcp vdd 0 lasdemod_bias

* env through the follower's source impedance, without its noise
* ref comes from its own cell on a separate quiet source at the same level, so the signal
* on env does not reach ref and the gain is the slicer's alone.
Venv envsrc 0 dc {cm+over} ac 1
Renv envsrc env 100k noisy=0
Cenv env 0 10f
Vlevel level 0 dc {cm} ac 1
Xref level ref vdd vdd 0 lasdemod_ref

* trim code 1000
Vt3 trim3 0 {vdd}
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd 0 lasdemod_slicer
Xbuf decision out vdd 0 lasdemod_buf
Xload load out vdd 0 sg13g2_inv_1

.control
* noise of the folded pair on both sides of the trip point, decision held at each rail
let level = cm + over
alter venv dc = $&level
op
let decision_high = v(decision)
echo "decision_above_v = $&decision_high"
noise v(xslicer.a, xslicer.b) venv dec 20 1k 10G
let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let sigma = 1e6*noise2.onoise_total/gain
echo "gain_above = $&gain"
echo "noise_above_uv = $&sigma"

let level = cm - over
alter venv dc = $&level
op
let decision_low = v(decision)
echo "decision_below_v = $&decision_low"
noise v(xslicer.a, xslicer.b) venv dec 20 1k 10G
let gain = noise3.onoise_spectrum[0]/noise3.inoise_spectrum[0]
let sigma = 1e6*noise4.onoise_total/gain
echo "gain_below = $&gain"
echo "noise_below_uv = $&sigma"

* the reference's own share, which rests on the rppd making noise
noise v(ref) vlevel dec 20 1k 10G
let ref_uv = 1e6*noise6.onoise_total
echo "ref_noise_uv = $&ref_uv"
.endc
.end
