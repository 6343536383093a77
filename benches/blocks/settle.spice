lasdemod settled idle state: operating point against a long transient
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_slicer.spice
.include spice/lasdemod_bias.spice
.include spice/lasdemod_buf.spice
.include spice/lasdemod.spice
.include benches/antenna.spice

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options reltol=1e-3 method=gear
.param amp=0.4 range=1

* supply, range and trim pins
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vrange range 0 {range*vdd}
Vtrim3 trim3 0 {vdd}
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* no carrier, the fixture only loads the port
Venvelope envelope 0 0
Xantenna envelope rf 0 antenna_fixture
Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod
Xload load out vload 0 sg13g2_inv_1

.control
* operating point from a 40 us transient after a 1 us supply ramp, at 100 ns steps
optran 0 0 0 100n 40u 1u
op
let op_env = v(xdut.env)
let op_ref = v(xdut.ref)
let op_v1 = v(xdut.xshifter.v1)
let op_sh = v(xdut.xshifter.sh)
let op_rg = v(xdut.rg)
let op_vbp = v(xdut.vbp)
let op_vbn = v(xdut.vbn)
let op_decision = v(xdut.decision)
let op_supply = -i(vdd)

* a 40 us idle transient from every node at 0 V, so the supply steps on at the start
save v(xdut.env) v(xdut.ref) v(xdut.xshifter.v1) v(xdut.xshifter.sh) v(xdut.rg) v(xdut.vbp) v(xdut.vbn) v(xdut.decision) i(vdd)
tran 2n 40u 0 2n uic
let last = length(time) - 1
let env_mv = (v(xdut.env)[last] - op1.op_env) * 1e3
let ref_mv = (v(xdut.ref)[last] - op1.op_ref) * 1e3
let v1_mv = (v(xdut.xshifter.v1)[last] - op1.op_v1) * 1e3
let sh_mv = (v(xdut.xshifter.sh)[last] - op1.op_sh) * 1e3
let rg_mv = (v(xdut.rg)[last] - op1.op_rg) * 1e3
let vbp_mv = (v(xdut.vbp)[last] - op1.op_vbp) * 1e3
let vbn_mv = (v(xdut.vbn)[last] - op1.op_vbn) * 1e3
let decision_v = v(xdut.decision)[last]
let supply_ua = -i(vdd)[last] * 1e6
let op_supply_ua = op1.op_supply * 1e6
let tran_vbp = v(xdut.vbp)[last]
let tran_vbn = v(xdut.vbn)[last]
echo "tran_vbp_v = $&tran_vbp"
echo "tran_vbn_v = $&tran_vbn"
echo "op_env_v = $&op1.op_env"
echo "op_decision_v = $&op1.op_decision"
echo "tran_decision_v = $&decision_v"
echo "env_diff_mv = $&env_mv"
echo "ref_diff_mv = $&ref_mv"
echo "v1_diff_mv = $&v1_mv"
echo "sh_diff_mv = $&sh_mv"
echo "rg_diff_mv = $&rg_mv"
echo "vbp_diff_mv = $&vbp_mv"
echo "vbn_diff_mv = $&vbn_mv"
echo "op_supply_ua = $&op_supply_ua"
echo "tran_supply_ua = $&supply_ua"
.endc
.end
