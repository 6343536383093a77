chain, slow range, pseudo-random data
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

* carrier: onset at 1 us, 4 us lead-in, pseudo-random bits 10010111 from 5 us
* envelope written by python3 -m lasdemod.stimulus chain_slow_prbs
Venvelope envelope 0 PWL(
+ 0n 0 1000n 0 1025n 1 5000n 1 5025n 0.5 5500n 0.5
+ 5525n 1 6500n 1 6525n 0.5 7000n 0.5 7025n 1 7500n 1
+ 7525n 0.5 8500n 0.5 8525n 1 9500n 1 9525n 0.5 10500n 0.5
+ 10525n 1 11000n 1 11025n 0.5 11500n 0.5 11525n 1 12000n 1
+ 12025n 0.5 12500n 0.5 12525n 1 14000n 1)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 13.2u 0 20p
.control
set filetype=binary
run
write chain.raw v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
