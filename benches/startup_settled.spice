start-up, fast range, circuit settled before onset
.include spice/lasdemod.spice
.include benches/antenna.spice
.param amp=0.4

* supply, range and trim pins, on for good
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vrange range 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* carrier onset at 100 ns with data from the first bit
* envelope written by python3 -m lasdemod.stimulus startup_settled
Venvelope envelope 0 PWL(
+ 0n 0 100n 0 105n 0.5 200n 0.5 205n 1 400n 1
+ 405n 0.5 600n 0.5 605n 1 700n 1 705n 0.5 800n 0.5
+ 805n 1 1000n 1 1005n 0.5 1100n 0.5 1105n 1 1200n 1
+ 1205n 0.5 1400n 0.5 1405n 1 1600n 1 1605n 0.5 1800n 0.5
+ 1805n 1 1900n 1 1905n 0.5 2000n 0.5 2005n 1 2100n 1
+ 2105n 0.5 2200n 0.5 2205n 1 2400n 1 2405n 0.5 2500n 0.5
+ 2505n 1 2600n 1 2605n 0.5 2800n 0.5 2805n 1 3000n 1
+ 3005n 0.5 3300n 0.5)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

* one more unit mirror on vbp shows the bias current
Xsense sense xdut.vbp vdd vdd sg13_lv_pmos w=1u l=4u
Vsense sense 0 0

.save v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd) i(vsense)
.tran 20p 3.3u 0 20p
.control
set filetype=binary

* start from 40 us of idle supply, taken at 100 ns steps after a 1 us ramp (make settle
* shows that this equals a 40 us transient at 2 ns steps)
optran 0 0 0 100n 40u 1u
run
write chain.raw v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)

* bias ready: last time the mirror current is more than 10 % off its final value
let isense = i(vsense)
let ifinal = isense[length(isense) - 1]
let outside = abs(isense - ifinal) gt 0.1 * abs(ifinal)
let bias_ready = vecmax(time * outside) * 1e6
echo "bias_ready_us = $&bias_ready"
.endc
.end
