shifter block bench
.param amp=0.4 rng=1 chip=100n onset=0.1u lead=1.5u
.param edge={0.05*chip} t1={onset+lead}
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_bias.spice
.include benches/antenna.spice
.options reltol=1e-4 method=gear
.csparam onset={onset} t1={t1} chip={chip} tstop={t1+6*chip}

* supply and range
Vdd vdd 0 {vdd}
Vrange range 0 {vdd*rng}

* bias
Xbias vbp vbn vcp vdd 0 lasdemod_bias

* carrier: lead-in, then chips H L H H L L
Venvelope envelope 0 PWL(0 0 {onset} 0 {onset+edge} 1
+ {t1+chip} 1 {t1+chip+edge} 0.5 {t1+2*chip} 0.5 {t1+2*chip+edge} 1
+ {t1+4*chip} 1 {t1+4*chip+edge} 0.5)
Xantenna envelope rf 0 antenna_fixture

* block and its loads
Xshifter rf env rg range vbp vcp vdd 0 lasdemod_shifter
Xref env ref range vdd 0 lasdemod_ref
Cslicer env 0 10f

.control
save v(rf) v(xshifter.v1) v(xshifter.sh) v(env) v(rg) v(ref)
+ @n.xshifter.xs1.nsg13_lv_pmos[ids] @n.xshifter.xs2.nsg13_lv_pmos[ids] @n.xref.xs3.nsg13_lv_pmos[ids]
tran 20p $&tstop 0 20p
echo "shifter: transient done"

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

* chip levels over the middle half of each chip
let ta = t1 + 0.25*chip
let tb = t1 + 0.75*chip
meas tran env_h1 avg v(env) from=$&ta to=$&tb
let ta = ta + chip
let tb = tb + chip
meas tran env_l1 avg v(env) from=$&ta to=$&tb
let ta = t1 + 3.25*chip
let tb = t1 + 3.75*chip
meas tran env_h2 avg v(env) from=$&ta to=$&tb
let ta = t1 + 4.25*chip
let tb = t1 + 4.75*chip
meas tran env_l2 avg v(env) from=$&ta to=$&tb
let ta = t1 + 5.25*chip
let tb = t1 + 5.75*chip
meas tran env_l3 avg v(env) from=$&ta to=$&tb

* follower headroom and input window over the pattern
let ta = t1
let tb = t1 + 6*chip
meas tran env_min min v(env) from=$&ta to=$&tb
meas tran env_max max v(env) from=$&ta to=$&tb
meas tran ref_min min v(ref) from=$&ta to=$&tb
meas tran ref_max max v(ref) from=$&ta to=$&tb

* droop of sh over the two-chip low run
let ta = t1 + 4.1*chip
let tb = t1 + 4.2*chip
meas tran sh_run0 avg v(xshifter.sh) from=$&ta to=$&tb
let ta = t1 + 5.9*chip
let tb = t1 + 6*chip
meas tran sh_run1 avg v(xshifter.sh) from=$&ta to=$&tb

* release after the first high-to-low edge, attack after the next edge
let lo10 = env_h1 + 0.1*(env_l1 - env_h1)
let hi90 = env_h1 + 0.9*(env_l1 - env_h1)
let ta = t1 + chip
meas tran release trig v(env) val=$&lo10 td=$&ta rise=1 targ v(env) val=$&hi90 td=$&ta rise=1
let ta = t1 + 2*chip
meas tran attack trig v(env) val=$&hi90 td=$&ta fall=1 targ v(env) val=$&lo10 td=$&ta fall=1

* figures
let rf_amp = (rf_max - rf_min)/2
let v1_amp = (v1_top - v1_min)/2
let sh_amp = (sh_top - sh_min)/2
let v1_shift = rf_mean - v1_mean
let sh_shift = rf_mean - sh_mean
let sh_ratio = sh_amp/rf_amp
let env_swing = env_l1 - env_h1
let sh_100_mv = 1000*(sh_100 - sh_late)
let sh_bit3_mv = 1000*(sh_bit3 - sh_late)
let sh_slope_bit3 = 1000*(sh_bit3b - sh_bit3a)/0.2
let sh_slope_end = 1000*(sh_late - sh_early)/0.2
let charge_ns = 1e9*(t_charge - onset)
let droop_mv = 1000*(sh_run1 - sh_run0)
let env_droop_mv = 1000*(env_l3 - env_l2)
let s1_na = 1e9*is1
let s2_na = 1e9*is2
let s3_na = 1e9*is3
let release_ns = 1e9*release
let attack_ns = 1e9*attack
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
echo "env_high = $&env_h1"
echo "env_low = $&env_l1"
echo "env_swing = $&env_swing"
echo "env_high_run = $&env_h2"
echo "env_low_run = $&env_l3"
echo "env_droop_mv = $&env_droop_mv"
echo "env_min = $&env_min"
echo "env_max = $&env_max"
echo "ref_min = $&ref_min"
echo "ref_max = $&ref_max"
echo "droop_mv = $&droop_mv"
echo "release_ns = $&release_ns"
echo "attack_ns = $&attack_ns"
echo "v1_idle = $&v1_idle"
echo "sh_idle = $&sh_idle"
echo "env_idle = $&env_idle"
echo "rg_idle = $&rg_idle"
echo "ref_idle = $&ref_idle"
echo "rg = $&rg_on"
echo "s1_na = $&s1_na"
echo "s2_na = $&s2_na"
echo "s3_na = $&s3_na"
echo "charge_ns = $&charge_ns"
echo "sh_res_100ns_mv = $&sh_100_mv"
echo "sh_res_bit3_mv = $&sh_bit3_mv"
echo "sh_slope_bit3_mv_us = $&sh_slope_bit3"
echo "sh_slope_end_mv_us = $&sh_slope_end"
.endc
.end
