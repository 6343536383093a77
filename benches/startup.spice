start-up, fast range
.include spice/lasdemod.spice
.include benches/antenna.spice
.param amp=0.4

* supply, range and trim pins
Vdd vdd 0 PWL(0 0 1u {vdd})
Vload vload 0 PWL(0 0 1u {vdd})
Vrange range 0 PWL(0 0 1u {vdd})
Vtrim3 trim3 0 PWL(0 0 1u {vdd})
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* supply ramp to 1 us, carrier onset at 1 us with data from the first bit
* envelope written by python3 -m lasdemod.stimulus startup
Venvelope envelope 0 PWL(
+ 0n 0 1000n 0 1005n 0.5 1100n 0.5 1105n 1 1300n 1
+ 1305n 0.5 1500n 0.5 1505n 1 1600n 1 1605n 0.5 1700n 0.5
+ 1705n 1 1900n 1 1905n 0.5 2000n 0.5 2005n 1 2100n 1
+ 2105n 0.5 2300n 0.5 2305n 1 2500n 1 2505n 0.5 2700n 0.5
+ 2705n 1 2800n 1 2805n 0.5 2900n 0.5 2905n 1 3000n 1
+ 3005n 0.5 3100n 0.5 3105n 1 3300n 1 3305n 0.5 3400n 0.5
+ 3405n 1 3500n 1 3505n 0.5 3700n 0.5 3705n 1 3900n 1
+ 3905n 0.5 4200n 0.5)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

* one more unit mirror on vbp shows the bias current
Xsense sense xdut.vbp vdd vdd sg13_lv_pmos w=1u l=4u
Vsense sense 0 0

.save v(rf) v(xdut.env) v(xdut.ref) v(out) v(vdd) i(vdd) i(vsense)
.tran 20p 4.2u 0 20p
.control
set filetype=binary
run
write chain.raw v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)

* bias ready: last time the mirror current is more than 10 % off its final value
let isense = i(vsense)
let ifinal = isense[length(isense) - 1]
let outside = abs(isense - ifinal) gt 0.1 * abs(ifinal)
let tlast = vecmax(time * outside)
let supply = v(vdd)
let supply_final = supply[length(supply) - 1]
let bias_ready = (tlast - 1e-6 * 1.0 / supply_final) * 1e6
echo "bias_ready_us = $&bias_ready"
.endc
.end
