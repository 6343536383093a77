level shifter antenna-port capacitance, fast range
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_bias.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_slicer.spice
.include spice/lasdemod_buf.spice
.include benches/antenna.spice
.param amp=0.4 fcarrier=2.4e9

* supply on from the start, range high, trim at no correction
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vrange range 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* unmodulated carrier from 100 ns; Vprobe carries the pin current
Venvelope envelope 0 PWL(0 0 100n 0 105n 1)
Xantenna envelope pin 0 antenna_fixture
Vprobe pin rf 0 ac 1

* the shifter under test, with the bias, reference, slicer and buffer of the chain as its load
Xshifter rf env rg range vbp vcp vdd 0 lasdemod_shifter
Xbias vbp vbn vcp vdd 0 lasdemod_bias
Xref env ref range vdd 0 lasdemod_ref
Xslicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd 0 lasdemod_slicer
Xbuf decision out vdd 0 lasdemod_buf
Xload load out vload 0 sg13g2_inv_1

* quadrature products for the fundamentals of v(rf) and the pin current
Bvc vc 0 v = v(rf) * cos(2*pi*fcarrier*time)
Bvs vs 0 v = v(rf) * sin(2*pi*fcarrier*time)
Bic ic 0 v = i(vprobe) * cos(2*pi*fcarrier*time)
Bis is 0 v = i(vprobe) * sin(2*pi*fcarrier*time)

.control
* Newton iteration from a cold start does not converge at the slow corner, so the fallback is
* 40 us of idle supply at 100 ns steps. A supply ramp there stalls on the antenna coil, so the
* supply is on from the start.
optran 1 1 1 100n 40u 0

* small-signal capacitance at the operating point, before the carrier starts
ac lin 1 2.4e9 2.4e9
let cin_small = imag(i(vprobe) / v(rf)) / (2*pi*2.4e9) * 1e15
echo "cin_ff = $&cin_small"

* large-signal capacitance from the fundamentals with the carrier on
save v(rf) v(vc) v(vs) v(ic) v(is)
tran 20p 0.3u 0 20p

* average over the last 100 carrier periods
* The window closes 0.2 us after onset, while the clamps still settle, to keep the run short.
* The AC figure above is the one at the settled idle operating point.
let period = 1/2.4e9
let stop = 0.3e-6
let begin = stop - 100*period
meas tran vcos integ v(vc) from=$&begin to=$&stop
meas tran vsin integ v(vs) from=$&begin to=$&stop
meas tran icos integ v(ic) from=$&begin to=$&stop
meas tran isin integ v(is) from=$&begin to=$&stop

* C = Im(I/V)/w with V = vcos - j vsin and I likewise
let omega = 2*pi*2.4e9
let vmag2 = vcos^2 + vsin^2
let imag_y = (icos*vsin - isin*vcos) / vmag2
let cin_large = imag_y / omega * 1e15
let vpeak = 2*sqrt(vmag2)/(100*period) * 1e3
echo "rf_peak_mv = $&vpeak"
echo "cin_ff = $&cin_large"

.endc
.end
