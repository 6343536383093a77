lasdemod bias start-up and loop gain
.include spice/lasdemod_bias.spice
.options reltol=1e-4 method=gear

* Mirror load of the chain: 20 PMOS units, 10 of them cascoded. Nothing in the chain
* mirrors vbn yet, so its only load is the NMOS unit brought out to an ammeter beside
* one cascoded PMOS unit.
.subckt bias_rig vdd iop ion
Xbias vbp vbn vcp vdd 0 lasdemod_bias
XPA pa vbp vdd vdd sg13_lv_pmos w=1u l=4u m=9
XCA 0 vcp pa vdd sg13_lv_pmos w=1u l=1u m=9
XPP pp vbp vdd vdd sg13_lv_pmos w=1u l=4u
XCP iop vcp pp vdd sg13_lv_pmos w=1u l=1u
XPB 0 vbp vdd vdd sg13_lv_pmos w=1u l=4u m=10
XNP ion vbn 0 0 sg13_lv_nmos w=1u l=4u
XWP vbp 0 cparasitic c=50f
XWN vbn 0 cparasitic c=30f
XWC vcp 0 cparasitic c=30f
.ends

* supply ramps of 0.1 us, 1 us and 100 us
Vdd1 vdd1 0 dc {vdd} pwl(0 0 0.1u {vdd})
Vdd2 vdd2 0 dc {vdd} pwl(0 0 1u {vdd})
Vdd3 vdd3 0 dc {vdd} pwl(0 0 100u {vdd})
X1 vdd1 iop1 ion1 bias_rig
X2 vdd2 iop2 ion2 bias_rig
X3 vdd3 iop3 ion3 bias_rig
Vp1 iop1 0 0
Vp2 iop2 0 0
Vp3 iop3 0 0
Vn1 ion1 0 0.3
Vn2 ion2 0 0.3
Vn3 ion3 0 0.3

* supply dips to 0 V and to 0.5 V for 1 us, 0.1 us edges
Vdd5 vdd5 0 dc {vdd} pwl(0 0 1u {vdd} 20u {vdd} 20.1u 0 21u 0 21.1u {vdd})
Vdd6 vdd6 0 dc {vdd} pwl(0 0 1u {vdd} 20u {vdd} 20.1u 0.5 21u 0.5 21.1u {vdd})
X5 vdd5 iop5 ion5 bias_rig
X6 vdd6 iop6 ion6 bias_rig
Vp5 iop5 0 0
Vp6 iop6 0 0
Vn5 ion5 0 0.3
Vn6 ion6 0 0.3

* open loop at the gate of MN2, same mirror load
* XREP puts MN2's gate capacitance back on vbn, which the break would otherwise remove.
Vdd4 vdd4 0 {vdd}
Xopen vbp4 vbn4 vcp4 loop4 vdd4 0 lasdemod_bias_core
Vbreak loop4 vbn4 dc 0 ac 1
XPA4 pa4 vbp4 vdd4 vdd4 sg13_lv_pmos w=1u l=4u m=10
XCA4 0 vcp4 pa4 vdd4 sg13_lv_pmos w=1u l=1u m=10
XPB4 0 vbp4 vdd4 vdd4 sg13_lv_pmos w=1u l=4u m=10
XNA4 vdd4 vbn4 0 0 sg13_lv_nmos w=1u l=4u
XREP vdd4 vbn4 0 0 sg13_lv_nmos w=1u l=4u m=8
XWP4 vbp4 0 cparasitic c=50f
XWN4 vbn4 0 cparasitic c=30f
XWC4 vcp4 0 cparasitic c=30f

.control
save vdd1 vdd2 vdd3 vdd5 vdd6 i(vp1) i(vp2) i(vp3) i(vp5) i(vp6) i(vn1) i(vn2) i(vn3) i(vn5) i(vn6) vbn4 loop4
tran 2n 105u
foreach k 1 2 3
  let supply = v(vdd$k)
  let ready = vecmax(time * (supply lt 1.0))
  let ip = i(vp$k)
  let in = -i(vn$k)
  let ipf = ip[length(ip)-1]
  let inf = in[length(in)-1]
  let late = time * ((abs(ip - ipf) gt 0.1*ipf) or (abs(in - inf) gt 0.1*inf))
  let start = (vecmax(late) - ready) * 1e6
  if start lt 0
    let start = 0
  end
  echo "start_us = $&start"
  if $k = 3
    let iref = ipf * 1e9
    echo "iref_na = $&iref"
  end
end

* restart after each dip, from the supply's return to 1.0 V
foreach k 5 6
  let supply = v(vdd$k)
  let back = vecmax(time * (supply lt 1.0))
  let ip = i(vp$k)
  let in = -i(vn$k)
  let ipf = ip[length(ip)-1]
  let inf = in[length(in)-1]
  let late = time * ((abs(ip - ipf) gt 0.1*ipf) or (abs(in - inf) gt 0.1*inf))
  let restart = (vecmax(late) - back) * 1e6
  if restart lt 0
    let restart = 0
  end
  echo "restart_us = $&restart"
end

ac dec 20 1k 1g
let ratio = v(vbn4) / v(loop4)
let gain = vecmax(db(ratio))
echo "loop_gain_db = $&gain"
.endc
.end
