chain, fast range, constant data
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

* carrier: onset at 100 ns, 2 us lead-in, twelve ones from 2.1 us
* envelope written by python3 -m lasdemod.stimulus chain_constant
Venvelope envelope 0 PWL(
+ 0n 0 100n 0 105n 1 2100n 1 2105n 0.5 2200n 0.5
+ 2205n 1 2300n 1 2305n 0.5 2400n 0.5 2405n 1 2500n 1
+ 2505n 0.5 2600n 0.5 2605n 1 2700n 1 2705n 0.5 2800n 0.5
+ 2805n 1 2900n 1 2905n 0.5 3000n 0.5 3005n 1 3100n 1
+ 3105n 0.5 3200n 0.5 3205n 1 3300n 1 3305n 0.5 3400n 0.5
+ 3405n 1 3500n 1 3505n 0.5 3600n 0.5 3605n 1 3700n 1
+ 3705n 0.5 3800n 0.5 3805n 1 3900n 1 3905n 0.5 4000n 0.5
+ 4005n 1 4100n 1 4105n 0.5 4200n 0.5 4205n 1 4300n 1
+ 4305n 0.5 4400n 0.5 4405n 1 4700n 1)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 4.75u 0 20p
.control
set filetype=binary

* start from 40 us of idle supply without a ramp where Newton iteration fails, as the port bench
optran 1 1 1 100n 40u 0
run
write chain.raw v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
