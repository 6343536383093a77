shifter port capacitance
.param rng=1
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_bias.spice
.options reltol=1e-4 method=gear

* supply and range
Vdd vdd 0 {vdd}
Vrange range 0 {vdd*rng}

* bias
Xbias vbp vbn vcp vdd 0 lasdemod_bias

* small signal on the port at the operating point
Vrf rf 0 dc 0 ac 1
Xshifter rf env rg range vbp vcp vdd 0 lasdemod_shifter
Xref env ref range vdd 0 lasdemod_ref
Cslicer env 0 10f

.control
ac lin 1 2.4e9 2.4e9
let cin_ff = -1e15*imag(i(vrf))/(2*pi*2.4e9)
echo "cin_ff = $&cin_ff"
.endc
.end
