chain, fast range, constant data
.include spice/lasdemod.spice
.include benches/antenna.spice
.param amp=0.4

* supply, range and trim pins
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vload vload 0 PWL(0 0 0.5u {vdd})
Vrange range 0 PWL(0 0 0.5u {vdd})
Vtrim3 trim3 0 PWL(0 0 0.5u {vdd})
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* carrier: onset at 1 us, 2 us lead-in, twelve ones from 3 us
* envelope written by python3 -m lasdemod.stimulus chain_constant
Venvelope envelope 0 PWL(
+ 0n 0 1000n 0 1005n 1 3000n 1 3005n 0.5 3100n 0.5
+ 3105n 1 3200n 1 3205n 0.5 3300n 0.5 3305n 1 3400n 1
+ 3405n 0.5 3500n 0.5 3505n 1 3600n 1 3605n 0.5 3700n 0.5
+ 3705n 1 3800n 1 3805n 0.5 3900n 0.5 3905n 1 4000n 1
+ 4005n 0.5 4100n 0.5 4105n 1 4200n 1 4205n 0.5 4300n 0.5
+ 4305n 1 4400n 1 4405n 0.5 4500n 0.5 4505n 1 4600n 1
+ 4605n 0.5 4700n 0.5 4705n 1 4800n 1 4805n 0.5 4900n 0.5
+ 4905n 1 5000n 1 5005n 0.5 5100n 0.5 5105n 1 5200n 1
+ 5205n 0.5 5300n 0.5 5305n 1 5600n 1)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 5.65u 0 20p
.control
set filetype=binary
run
write chain.raw v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
