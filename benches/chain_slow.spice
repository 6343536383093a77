chain, slow range
.include spice/lasdemod.spice
.include benches/antenna.spice
.param amp=0.4

* supply, range and trim pins
Vdd vdd 0 PWL(0 0 0.5u {vdd})
Vload vload 0 PWL(0 0 0.5u {vdd})
Vrange range 0 0
Vtrim3 trim3 0 PWL(0 0 0.5u {vdd})
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* carrier: onset at 1 us, 4 us lead-in, slow pattern from 5 us
* envelope written by python3 -m lasdemod.stimulus chain_slow
Venvelope envelope 0 PWL(
+ 0n 0 1000n 0 1025n 1 5500n 1 5525n 0.5 6500n 0.5
+ 6525n 1 7000n 1 7025n 0.5 7500n 0.5 7525n 1 8500n 1
+ 8525n 0.5 9500n 0.5 9525n 1 11000n 1)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 10.2u 0 20p
.control
set filetype=binary
run
write chain.raw v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
