chain, slow range
.include spice/lasdemod.spice
.include benches/antenna.spice
.param amp=0.4

* supply, range and trim pins, on for good
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vrange range 0 0
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* carrier: onset at 100 ns, 2 us lead-in, slow pattern from 2.1 us
* envelope written by python3 -m lasdemod.stimulus chain_slow
Venvelope envelope 0 PWL(
+ 0n 0 100n 0 125n 1 2600n 1 2625n 0.5 3600n 0.5
+ 3625n 1 4100n 1 4125n 0.5 4600n 0.5 4625n 1 5600n 1
+ 5625n 0.5 6600n 0.5 6625n 1 8100n 1)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 7.6u 0 20p
.control
set filetype=binary

* start from 40 us of idle supply without a ramp where Newton iteration fails, as the port bench
optran 1 1 1 100n 40u 0
run
write chain.raw v(rf) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
