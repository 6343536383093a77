reference block bench
.param step=0.6 low=0.2 onset=0.1u
.include spice/lasdemod_ref.spice
.options reltol=1e-4 method=gear
.csparam onset={onset} low={low} step={step}

* supply
Vdd vdd 0 {vdd}

* 0.6 V fall on env with a 5 ns edge
Venv env 0 PWL(0 {low+step} {onset} {low+step} {onset+5n} {low})

* both ranges side by side
Xfast env reffast vdd vdd 0 lasdemod_ref
Xslow env refslow 0 vdd 0 lasdemod_ref

.control
save v(env) v(reffast) v(refslow)
tran 1n 5.2u 0 1n
echo "reference: transient done"

* residual at bit 3 and bit 5 (200 ns and 1 us bits)
let ta = onset + 600n
meas tran f3 find v(reffast) at=$&ta
let ta = onset + 1u
meas tran f5 find v(reffast) at=$&ta
let ta = onset + 3u
meas tran s3 find v(refslow) at=$&ta
let ta = onset + 5u
meas tran s5 find v(refslow) at=$&ta

* time constant from the 63 % point
let level = low + step*exp(-1)
meas tran tf when v(reffast)=$&level fall=1
meas tran ts when v(refslow)=$&level fall=1

let fast_bit3_mv = 1000*(f3 - low)
let fast_bit5_mv = 1000*(f5 - low)
let slow_bit3_mv = 1000*(s3 - low)
let slow_bit5_mv = 1000*(s5 - low)
let fast_tau_ns = 1e9*(tf - onset - 2.5n)
let slow_tau_ns = 1e9*(ts - onset - 2.5n)
echo "fast_bit3_mv = $&fast_bit3_mv"
echo "fast_bit5_mv = $&fast_bit5_mv"
echo "slow_bit3_mv = $&slow_bit3_mv"
echo "slow_bit5_mv = $&slow_bit5_mv"
echo "fast_tau_ns = $&fast_tau_ns"
echo "slow_tau_ns = $&slow_tau_ns"
.endc
.end
