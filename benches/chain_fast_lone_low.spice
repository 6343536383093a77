chain, fast range, lone low chip before the first counted bit
.include spice/lasdemod.spice
.include benches/antenna.spice
.param amp=0.4 code=8

* supply, range and trim pins, on for good (code 8 is no correction)
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vrange range 0 {vdd}
Vtrim3 trim3 0 {vdd*floor(code/8)}
Vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}

* carrier: onset at 100 ns, 2 us lead-in, pattern 100001011100 from 2.1 us
* envelope written by python3 -m lasdemod.stimulus chain_fast_lone_low
Venvelope envelope 0 PWL(
+ 0n 0 100n 0 105n 1 2100n 1 2105n 0.5 2200n 0.5
+ 2205n 1 2400n 1 2405n 0.5 2500n 0.5 2505n 1 2600n 1
+ 2605n 0.5 2700n 0.5 2705n 1 2800n 1 2805n 0.5 2900n 0.5
+ 2905n 1 3000n 1 3005n 0.5 3200n 0.5 3205n 1 3400n 1
+ 3405n 0.5 3600n 0.5 3605n 1 3700n 1 3705n 0.5 3800n 0.5
+ 3805n 1 3900n 1 3905n 0.5 4000n 0.5 4005n 1 4200n 1
+ 4205n 0.5 4300n 0.5 4305n 1 4400n 1 4405n 0.5 4700n 0.5)
Xantenna envelope rf 0 antenna_fixture

Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.save v(rf) v(xdut.xshifter.sh) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.tran 20p 4.75u 0 20p
.control
set filetype=binary

* start from 40 us of idle supply without a ramp where Newton iteration fails, as the port bench
optran 1 1 1 100n 40u 0
run
write chain.raw v(rf) v(xdut.xshifter.sh) v(xdut.env) v(xdut.ref) v(out) i(vdd)
.endc
.end
