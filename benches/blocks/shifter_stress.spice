shifter node voltages and device stress
.param amp=0.6 rng=1 onset=0.1u lead=2u gap=1.5u again=1u
.param edge=5n t1={onset+lead} t2={t1+gap}
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_bias.spice
.include benches/antenna.spice
.options reltol=1e-4 method=gear
.csparam tstop={t2+again} t1={t1} t2={t2}

* supply and range
Vdd vdd 0 {vdd}
Vrange range 0 {vdd*rng}

* bias
Xbias vbp vbn vcp vdd 0 lasdemod_bias

* carrier on, stopped, then restarted
Venvelope envelope 0 PWL(0 0 {onset} 0 {onset+edge} 1 {t1} 1 {t1+edge} 0 {t2} 0 {t2+edge} 1)
Xantenna envelope rf 0 antenna_fixture

* block and its loads
Xshifter rf env rg range vbp vcp vdd 0 lasdemod_shifter
Xref env ref range vdd 0 lasdemod_ref
Cslicer env 0 10f

.control
save all
tran 20p $&tstop 0 20p
echo "shifter stress: transient done"

* peaks and troughs of every node
let peak_v1 = vecmax(v(xshifter.v1))
let trough_v1 = vecmin(v(xshifter.v1))
echo "peak_v1 = $&peak_v1"
echo "trough_v1 = $&trough_v1"
let peak_rf = vecmax(v(rf))
let trough_rf = vecmin(v(rf))
echo "peak_rf = $&peak_rf"
echo "trough_rf = $&trough_rf"
let peak_i1 = vecmax(v(xshifter.i1))
let trough_i1 = vecmin(v(xshifter.i1))
echo "peak_i1 = $&peak_i1"
echo "trough_i1 = $&trough_i1"
let peak_i1m = vecmax(v(xshifter.i1m))
let trough_i1m = vecmin(v(xshifter.i1m))
echo "peak_i1m = $&peak_i1m"
echo "trough_i1m = $&trough_i1m"
let peak_sh = vecmax(v(xshifter.sh))
let trough_sh = vecmin(v(xshifter.sh))
echo "peak_sh = $&peak_sh"
echo "trough_sh = $&trough_sh"
let peak_i2 = vecmax(v(xshifter.i2))
let trough_i2 = vecmin(v(xshifter.i2))
echo "peak_i2 = $&peak_i2"
echo "trough_i2 = $&trough_i2"
let peak_i2m = vecmax(v(xshifter.i2m))
let trough_i2m = vecmin(v(xshifter.i2m))
echo "peak_i2m = $&peak_i2m"
echo "trough_i2m = $&trough_i2m"
let peak_p1 = vecmax(v(xshifter.p1))
let trough_p1 = vecmin(v(xshifter.p1))
echo "peak_p1 = $&peak_p1"
echo "trough_p1 = $&trough_p1"
let peak_rg = vecmax(v(rg))
let trough_rg = vecmin(v(rg))
echo "peak_rg = $&peak_rg"
echo "trough_rg = $&trough_rg"
let peak_p2 = vecmax(v(xshifter.p2))
let trough_p2 = vecmin(v(xshifter.p2))
echo "peak_p2 = $&peak_p2"
echo "trough_p2 = $&trough_p2"
let peak_a = vecmax(v(xshifter.a))
let trough_a = vecmin(v(xshifter.a))
echo "peak_a = $&peak_a"
echo "trough_a = $&trough_a"
let peak_g = vecmax(v(xshifter.g))
let trough_g = vecmin(v(xshifter.g))
echo "peak_g = $&peak_g"
echo "trough_g = $&trough_g"
let peak_gm = vecmax(v(xshifter.gm))
let trough_gm = vecmin(v(xshifter.gm))
echo "peak_gm = $&peak_gm"
echo "trough_gm = $&trough_gm"
let peak_rangeb = vecmax(v(xshifter.rangeb))
let trough_rangeb = vecmin(v(xshifter.rangeb))
echo "peak_rangeb = $&peak_rangeb"
echo "trough_rangeb = $&trough_rangeb"
let peak_pu2 = vecmax(v(xshifter.pu2))
let trough_pu2 = vecmin(v(xshifter.pu2))
echo "peak_pu2 = $&peak_pu2"
echo "trough_pu2 = $&trough_pu2"
let peak_pu3 = vecmax(v(xshifter.pu3))
let trough_pu3 = vecmin(v(xshifter.pu3))
echo "peak_pu3 = $&peak_pu3"
echo "trough_pu3 = $&trough_pu3"
let peak_env = vecmax(v(env))
let trough_env = vecmin(v(env))
echo "peak_env = $&peak_env"
echo "trough_env = $&trough_env"
let peak_fa = vecmax(v(xshifter.fa))
let trough_fa = vecmin(v(xshifter.fa))
echo "peak_fa = $&peak_fa"
echo "trough_fa = $&trough_fa"
let peak_ref = vecmax(v(ref))
let trough_ref = vecmin(v(ref))
echo "peak_ref = $&peak_ref"
echo "trough_ref = $&trough_ref"
let peak_cx = vecmax(v(xref.cx))
let trough_cx = vecmin(v(xref.cx))
echo "peak_cx = $&peak_cx"
echo "trough_cx = $&trough_cx"

* largest drop across each device, gate, drain and source pairs
let stress_shifter_c1_mv = 1000*vecmax(abs(v(xshifter.v1)-v(rf)))
let stress_shifter_d1_mv = 1000*vecmax(abs(-v(xshifter.v1)))
let stress_shifter_i1_mv = 1000*vecmax(max(max(abs(v(xshifter.i1)-v(vbp)),abs(v(vbp)-v(vdd))),abs(v(xshifter.i1)-v(vdd))))
let stress_shifter_i1k_mv = 1000*vecmax(max(max(abs(v(xshifter.i1m)-v(vcp)),abs(v(vcp)-v(xshifter.i1))),abs(v(xshifter.i1m)-v(xshifter.i1))))
let stress_shifter_i1m_mv = 1000*vecmax(max(max(abs(v(xshifter.v1)),abs(-v(xshifter.i1m))),abs(v(xshifter.v1)-v(xshifter.i1m))))
let stress_shifter_c2_mv = 1000*vecmax(abs(v(xshifter.sh)-v(xshifter.v1)))
let stress_shifter_d2_mv = 1000*vecmax(abs(-v(xshifter.sh)))
let stress_shifter_i2_mv = 1000*vecmax(max(max(abs(v(xshifter.i2)-v(vbp)),abs(v(vbp)-v(vdd))),abs(v(xshifter.i2)-v(vdd))))
let stress_shifter_i2k_mv = 1000*vecmax(max(max(abs(v(xshifter.i2m)-v(vcp)),abs(v(vcp)-v(xshifter.i2))),abs(v(xshifter.i2m)-v(xshifter.i2))))
let stress_shifter_i2m_mv = 1000*vecmax(max(max(abs(v(xshifter.sh)),abs(-v(xshifter.i2m))),abs(v(xshifter.sh)-v(xshifter.i2m))))
let stress_shifter_x1_mv = 1000*vecmax(abs(v(xshifter.p1)-v(rf)))
let stress_shifter_s1_mv = 1000*vecmax(max(max(abs(v(xshifter.p1)-v(rg)),abs(v(rg)-v(xshifter.v1))),abs(v(xshifter.p1)-v(xshifter.v1))))
let stress_shifter_dp1_mv = 1000*vecmax(abs(-v(xshifter.p1)))
let stress_shifter_x2_mv = 1000*vecmax(abs(v(xshifter.p2)-v(xshifter.v1)))
let stress_shifter_s2_mv = 1000*vecmax(max(max(abs(v(xshifter.p2)-v(rg)),abs(v(rg)-v(xshifter.sh))),abs(v(xshifter.p2)-v(xshifter.sh))))
let stress_shifter_ca_mv = 1000*vecmax(abs(v(rf)-v(xshifter.a)))
let stress_shifter_da_mv = 1000*vecmax(abs(v(xshifter.g)-v(xshifter.a)))
let stress_shifter_db_mv = 1000*vecmax(abs(v(xshifter.a)-v(rg)))
let stress_shifter_cs_mv = 1000*vecmax(abs(v(rg)))
let stress_shifter_cg_mv = 1000*vecmax(abs(v(xshifter.g)))
let stress_shifter_nc_mv = 1000*vecmax(max(max(abs(v(xshifter.g)-v(vdd)),abs(v(vdd)-v(xshifter.gm))),abs(v(xshifter.g)-v(xshifter.gm))))
let stress_shifter_ns_mv = 1000*vecmax(max(max(abs(v(xshifter.gm)-v(xshifter.rangeb)),abs(v(xshifter.rangeb))),abs(v(xshifter.gm))))
let stress_shifter_ps_mv = 1000*vecmax(max(max(abs(v(xshifter.g)),abs(-v(rg))),abs(v(xshifter.g)-v(rg))))
let stress_shifter_pi_mv = 1000*vecmax(max(max(abs(v(xshifter.rangeb)-v(range)),abs(v(range)-v(vdd))),abs(v(xshifter.rangeb)-v(vdd))))
let stress_shifter_ni_mv = 1000*vecmax(max(max(abs(v(xshifter.rangeb)-v(range)),abs(v(range))),abs(v(xshifter.rangeb))))
let stress_shifter_pa_mv = 1000*vecmax(max(max(abs(v(xshifter.pu2)-v(xshifter.rangeb)),abs(v(xshifter.rangeb)-v(vdd))),abs(v(xshifter.pu2)-v(vdd))))
let stress_shifter_pm_mv = 1000*vecmax(max(max(abs(v(xshifter.pu3)-v(vbp)),abs(v(vbp)-v(xshifter.pu2))),abs(v(xshifter.pu3)-v(xshifter.pu2))))
let stress_shifter_pc_mv = 1000*vecmax(max(max(abs(v(rg)),abs(-v(xshifter.pu3))),abs(v(rg)-v(xshifter.pu3))))
let stress_shifter_l_mv = 1000*vecmax(abs(-v(rg)))
let stress_shifter_mf_mv = 1000*vecmax(max(max(abs(-v(xshifter.sh)),abs(v(xshifter.sh)-v(env))),abs(-v(env))))
let stress_shifter_fa_mv = 1000*vecmax(max(max(abs(v(xshifter.fa)-v(vbp)),abs(v(vbp)-v(vdd))),abs(v(xshifter.fa)-v(vdd))))
let stress_shifter_fk_mv = 1000*vecmax(max(max(abs(v(env)-v(vcp)),abs(v(vcp)-v(xshifter.fa))),abs(v(env)-v(xshifter.fa))))
let stress_ref_cr_mv = 1000*vecmax(abs(v(ref)))
let stress_ref_cx_mv = 1000*vecmax(abs(v(ref)-v(xref.cx)))
let stress_ref_s3_mv = 1000*vecmax(max(max(abs(v(xref.cx)-v(range)),abs(v(range)-v(vdd))),abs(v(xref.cx)-v(vdd))))
let stress_worst_mv = 0
let stress_worst_mv = max(stress_worst_mv, stress_shifter_c1_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_d1_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_i1_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_i1k_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_i1m_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_c2_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_d2_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_i2_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_i2k_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_i2m_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_x1_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_s1_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_dp1_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_x2_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_s2_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_ca_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_da_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_db_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_cs_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_cg_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_nc_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_ns_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_ps_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_pi_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_ni_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_pa_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_pm_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_pc_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_l_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_mf_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_fa_mv)
let stress_worst_mv = max(stress_worst_mv, stress_shifter_fk_mv)
let stress_worst_mv = max(stress_worst_mv, stress_ref_cr_mv)
let stress_worst_mv = max(stress_worst_mv, stress_ref_cx_mv)
let stress_worst_mv = max(stress_worst_mv, stress_ref_s3_mv)
echo "stress_shifter_c1_mv = $&stress_shifter_c1_mv"
echo "stress_shifter_d1_mv = $&stress_shifter_d1_mv"
echo "stress_shifter_i1_mv = $&stress_shifter_i1_mv"
echo "stress_shifter_i1k_mv = $&stress_shifter_i1k_mv"
echo "stress_shifter_i1m_mv = $&stress_shifter_i1m_mv"
echo "stress_shifter_c2_mv = $&stress_shifter_c2_mv"
echo "stress_shifter_d2_mv = $&stress_shifter_d2_mv"
echo "stress_shifter_i2_mv = $&stress_shifter_i2_mv"
echo "stress_shifter_i2k_mv = $&stress_shifter_i2k_mv"
echo "stress_shifter_i2m_mv = $&stress_shifter_i2m_mv"
echo "stress_shifter_x1_mv = $&stress_shifter_x1_mv"
echo "stress_shifter_s1_mv = $&stress_shifter_s1_mv"
echo "stress_shifter_dp1_mv = $&stress_shifter_dp1_mv"
echo "stress_shifter_x2_mv = $&stress_shifter_x2_mv"
echo "stress_shifter_s2_mv = $&stress_shifter_s2_mv"
echo "stress_shifter_ca_mv = $&stress_shifter_ca_mv"
echo "stress_shifter_da_mv = $&stress_shifter_da_mv"
echo "stress_shifter_db_mv = $&stress_shifter_db_mv"
echo "stress_shifter_cs_mv = $&stress_shifter_cs_mv"
echo "stress_shifter_cg_mv = $&stress_shifter_cg_mv"
echo "stress_shifter_nc_mv = $&stress_shifter_nc_mv"
echo "stress_shifter_ns_mv = $&stress_shifter_ns_mv"
echo "stress_shifter_ps_mv = $&stress_shifter_ps_mv"
echo "stress_shifter_pi_mv = $&stress_shifter_pi_mv"
echo "stress_shifter_ni_mv = $&stress_shifter_ni_mv"
echo "stress_shifter_pa_mv = $&stress_shifter_pa_mv"
echo "stress_shifter_pm_mv = $&stress_shifter_pm_mv"
echo "stress_shifter_pc_mv = $&stress_shifter_pc_mv"
echo "stress_shifter_l_mv = $&stress_shifter_l_mv"
echo "stress_shifter_mf_mv = $&stress_shifter_mf_mv"
echo "stress_shifter_fa_mv = $&stress_shifter_fa_mv"
echo "stress_shifter_fk_mv = $&stress_shifter_fk_mv"
echo "stress_ref_cr_mv = $&stress_ref_cr_mv"
echo "stress_ref_cx_mv = $&stress_ref_cx_mv"
echo "stress_ref_s3_mv = $&stress_ref_s3_mv"
echo "stress_worst_mv = $&stress_worst_mv"
.endc
.end
