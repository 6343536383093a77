shifter slow range bench
.param amp=0.4 rng=0 chip=500n onset=0.1u lead=1.5u
.param edge={0.05*chip} t1={onset+lead}
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_bias.spice
.include benches/antenna.spice
.options reltol=1e-4 method=gear
.csparam onset={onset} t1={t1} chip={chip} tstop={t1}

* supply and range
Vdd vdd 0 {vdd}
Vrange range 0 {vdd*rng}

* bias
Xbias vbp vbn vcp vdd 0 lasdemod_bias

* unmodulated carrier
Venvelope envelope 0 PWL(0 0 {onset} 0 {onset+edge} 1)
Xantenna envelope rf 0 antenna_fixture

* block and its loads
Xshifter rf env rg range vbp vcp vdd 0 lasdemod_shifter
Xref env ref range vdd 0 lasdemod_ref
Cslicer env 0 10f

.control
save v(rf) v(xshifter.v1) v(xshifter.sh) v(env) v(rg) v(ref)
+ @n.xshifter.xs1.nsg13_lv_pmos[ids] @n.xshifter.xs2.nsg13_lv_pmos[ids] @n.xref.xs3.nsg13_lv_pmos[ids]
tran 20p $&tstop 0 20p
echo "shifter slow range: transient done"

* window at the end of the lead-in
let wa = t1 - 100n
meas tran rf_max max v(rf) from=$&wa to=$&t1
meas tran rf_min min v(rf) from=$&wa to=$&t1
meas tran rf_mean avg v(rf) from=$&wa to=$&t1
meas tran v1_top max v(xshifter.v1) from=$&wa to=$&t1
meas tran v1_min min v(xshifter.v1) from=$&wa to=$&t1
meas tran v1_mean avg v(xshifter.v1) from=$&wa to=$&t1
meas tran sh_top max v(xshifter.sh) from=$&wa to=$&t1
meas tran sh_min min v(xshifter.sh) from=$&wa to=$&t1
meas tran sh_mean avg v(xshifter.sh) from=$&wa to=$&t1
meas tran env_end avg v(env) from=$&wa to=$&t1
meas tran rg_on avg v(rg) from=$&wa to=$&t1
meas tran is1 avg @n.xshifter.xs1.nsg13_lv_pmos[ids] from=$&wa to=$&t1
meas tran is2 avg @n.xshifter.xs2.nsg13_lv_pmos[ids] from=$&wa to=$&t1
meas tran is3 avg @n.xref.xs3.nsg13_lv_pmos[ids] from=$&wa to=$&t1

* idle levels before onset
meas tran v1_idle avg v(xshifter.v1) from=40n to=60n
meas tran sh_idle avg v(xshifter.sh) from=40n to=60n
meas tran env_idle avg v(env) from=40n to=60n
meas tran rg_idle avg v(rg) from=40n to=60n
meas tran ref_idle avg v(ref) from=40n to=60n

* sh after onset
let ta = onset + 100n
let tb = ta + 10n
meas tran sh_100 avg v(xshifter.sh) from=$&ta to=$&tb
let ta = onset + 600n
let tb = ta + 10n
meas tran sh_bit3 avg v(xshifter.sh) from=$&ta to=$&tb
let ta = t1 - 210n
let tb = t1 - 200n
meas tran sh_early avg v(xshifter.sh) from=$&ta to=$&tb
let ta = t1 - 10n
meas tran sh_late avg v(xshifter.sh) from=$&ta to=$&t1
let ta = onset + 590n
let tb = onset + 600n
meas tran sh_bit3a avg v(xshifter.sh) from=$&ta to=$&tb
let ta = onset + 790n
let tb = onset + 800n
meas tran sh_bit3b avg v(xshifter.sh) from=$&ta to=$&tb
let target = env_end + 0.01
meas tran t_charge when v(env)=$&target fall=1

* figures
let rf_amp = (rf_max - rf_min)/2
let v1_amp = (v1_top - v1_min)/2
let sh_amp = (sh_top - sh_min)/2
let v1_shift = rf_mean - v1_mean
let sh_shift = rf_mean - sh_mean
let sh_ratio = sh_amp/rf_amp
let sh_100_mv = 1000*(sh_100 - sh_late)
let sh_bit3_mv = 1000*(sh_bit3 - sh_late)
let sh_slope_bit3 = 1000*(sh_bit3b - sh_bit3a)/0.2
let sh_slope_end = 1000*(sh_late - sh_early)/0.2
let charge_ns = 1e9*(t_charge - onset)
let s1_na = 1e9*is1
let s2_na = 1e9*is2
let s3_na = 1e9*is3
echo "rf_amp = $&rf_amp"
echo "v1_top = $&v1_top"
echo "v1_mean = $&v1_mean"
echo "v1_shift = $&v1_shift"
echo "v1_amp = $&v1_amp"
echo "sh_top = $&sh_top"
echo "sh_mean = $&sh_mean"
echo "sh_shift = $&sh_shift"
echo "sh_amp = $&sh_amp"
echo "sh_ratio = $&sh_ratio"
echo "v1_idle = $&v1_idle"
echo "sh_idle = $&sh_idle"
echo "env = $&env_end"
echo "env_idle = $&env_idle"
echo "rg_idle = $&rg_idle"
echo "ref_idle = $&ref_idle"
echo "rg = $&rg_on"
echo "s1_na = $&s1_na"
echo "s2_na = $&s2_na"
echo "s3_na = $&s3_na"
echo "charge_ns = $&charge_ns"
echo "sh_res_100ns_mv = $&sh_100_mv"
echo "sh_res_600ns_mv = $&sh_bit3_mv"
echo "sh_slope_600ns_mv_us = $&sh_slope_bit3"
echo "sh_slope_end_mv_us = $&sh_slope_end"
.endc
.end
