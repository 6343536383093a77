chain, fast range, pseudo-random data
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

* carrier: onset at 1 us, 2 us lead-in, pseudo-random bits 100101110111 from 3 us
* envelope written by python3 -m lasdemod.stimulus chain_fast_prbs
Venvelope envelope 0 PWL(
+ 0n 0 1000n 0 1005n 1 3000n 1 3005n 0.5 3100n 0.5
+ 3105n 1 3300n 1 3305n 0.5 3400n 0.5 3405n 1 3500n 1
+ 3505n 0.5 3700n 0.5 3705n 1 3900n 1 3905n 0.5 4100n 0.5
+ 4105n 1 4200n 1 4205n 0.5 4300n 0.5 4305n 1 4400n 1
+ 4405n 0.5 4500n 0.5 4505n 1 4700n 1 4705n 0.5 4900n 0.5
+ 4905n 1 5000n 1 5005n 0.5 5100n 0.5 5105n 1 5200n 1
+ 5205n 0.5 5300n 0.5 5305n 1 5600n 1)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(rf) v(xdut.xshifter.sh) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 5.65u 0 20p
.control
set filetype=binary
run
write chain.raw v(rf) v(xdut.xshifter.sh) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
