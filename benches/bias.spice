lasdemod bias start-up, restart and loop gain
.include spice/lasdemod_bias.spice
.include spice/lasdemod_shifter.spice
.include spice/lasdemod_ref.spice
.include spice/lasdemod_slicer.spice
.include spice/lasdemod_buf.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options reltol=1e-4 method=gear

* The load of the top level: the other four blocks wired as in spice/lasdemod.spice, with rf
* to vss through 50 ohm, range high, trim code 1000 and out driving one sg13g2_inv_1. Their
* mirror gates and wiring (the drawn level shifter and slicer where they are extracted) hang on
* vbp, vbn and vcp. One cascoded PMOS unit and one NMOS unit are brought out to ammeters. The
* bias block has its own supply pin (core) for its current.
.subckt bias_rig vdd core iop ion vbp vbn
Xbias vbp vbn vcp core 0 lasdemod_bias
Rrf rf 0 50
Xshifter rf env rg vdd vbp vcp vdd 0 lasdemod_shifter
Xref env ref vdd vdd 0 lasdemod_ref
Xslicer env ref vdd 0 0 0 decision vbp vbn vdd 0 lasdemod_slicer
Xbuf decision out vdd 0 lasdemod_buf
Xload load out vdd 0 sg13g2_inv_1
XPP pp vbp vdd vdd sg13_lv_pmos w=1u l=4u
XCP iop vcp pp vdd sg13_lv_pmos w=1u l=1u
XNP ion vbn 0 0 sg13_lv_nmos w=1u l=4u
.ends

* supply ramps of 0.1 us, 1 us and 100 us, from an operating point with every supply at 0 V
Vdd1 vdd1 0 dc 0 pwl(0 0 0.1u {vdd})
Vdd2 vdd2 0 dc 0 pwl(0 0 1u {vdd})
Vdd3 vdd3 0 dc 0 pwl(0 0 100u {vdd})
Vb3 vdd3 core3 0
X1 vdd1 vdd1 iop1 ion1 vbp1 vbn1 bias_rig
X2 vdd2 vdd2 iop2 ion2 vbp2 vbn2 bias_rig
X3 vdd3 core3 iop3 ion3 vbp3 vbn3 bias_rig
Vp1 iop1 0 0
Vp2 iop2 0 0
Vp3 iop3 0 0
Vn1 ion1 0 0.3
Vn2 ion2 0 0.3
Vn3 ion3 0 0.3

* supply dips to 0 V and to 0.5 V for 1 us, 0.1 us edges
Vdd5 vdd5 0 dc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.1u 0 21u 0 21.1u {vdd})
Vdd6 vdd6 0 dc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.1u 0.5 21u 0.5 21.1u {vdd})
X5 vdd5 vdd5 iop5 ion5 vbp5 vbn5 bias_rig
X6 vdd6 vdd6 iop6 ion6 vbp6 vbn6 bias_rig
Vp5 iop5 0 0
Vp6 iop6 0 0
Vn5 ion5 0 0.3
Vn6 ion6 0 0.3

* rig 1 forced to zero at its steady supply from 40 to 42 us
* The clamps are conductances scaled by hold, so they carry exactly nothing once hold is 0.
* The pin vbn is a line of its own, so the core's node (vbnc in lasdemod_bias) is forced too,
* reached by its flattened name.
Vhold hold 0 pwl(0 0 40u 0 40.01u 1 42u 1 42.01u 0)
Bzn vbn1 0 i = v(hold) * v(vbn1) / 1k
Bzp vbp1 vdd1 i = v(hold) * (v(vbp1) - v(vdd1)) / 1k
Bzc x1.xbias.vbnc 0 i = v(hold) * v(x1.xbias.vbnc) / 1k

* open loop at the gate of MN2, with the top level's load but the level shifter
* XREP puts MN2's gate capacitance back on vbn, which the break would otherwise remove. The
* shifter's gates sit on vbp and vcp, which the loop does not contain, and its capacitor-coupled
* nodes have no firm DC level: with the shifter in this rig ngspice found no operating point in
* some runs. env is held at 0.2 V by a source instead.
Vdd4 vdd4 0 {vdd}
Xopen vbp4 vbn4 vcp4 vbo4 loop4 vdd4 0 lasdemod_bias_core
Vbreak loop4 vbn4 dc 0 ac 1
XREP vdd4 vbn4 0 0 sg13_lv_nmos w=1u l=4u m=8
Venv4 env4 0 0.2
Xref4 env4 ref4 vdd4 vdd4 0 lasdemod_ref
Xslicer4 env4 ref4 vdd4 0 0 0 decision4 vbp4 vbo4 vdd4 0 lasdemod_slicer
Xbuf4 decision4 out4 vdd4 0 lasdemod_buf
Xload4 load4 out4 vdd4 0 sg13g2_inv_1

.control
save vdd1 vdd2 vdd3 vdd5 vdd6 hold i(vp1) i(vp2) i(vp3) i(vp5) i(vp6) i(vn1) i(vn2) i(vn3) i(vn5) i(vn6) i(vb3) vbn4 loop4
* 10 ns largest step: with the top level as load a 2 ns step costs about four times the CPU
* time, and at typical it moved start_us by 2 % (1.918 against 1.953 us).
tran 2n 105u 0 10n

* start after each ramp, from the supply's crossing of 1.0 V
* Rig 1 is judged before its forced zero, against its currents just before the force.
let before = (time gt 39e-6) and (time lt 40e-6)
let ipf1 = mean(i(vp1) * before) / mean(before)
let inf1 = -mean(i(vn1) * before) / mean(before)
foreach k 1 2 3
  let supply = v(vdd$k)
  let ready = vecmax(time * (supply lt 1.0))
  let ip = i(vp$k)
  let in = -i(vn$k)
  let ipf = ip[length(ip)-1]
  let inf = in[length(in)-1]
  let window = time lt 40e-6
  if $k = 1
    let ipf = ipf1
    let inf = inf1
  else
    let window = time ge 0
  end
  let late = window * time * ((abs(ip - ipf) gt 0.1*ipf) or (abs(in - inf) gt 0.1*inf))
  let start = (vecmax(late) - ready) * 1e6
  if start lt 0
    let start = 0
  end
  echo "start_us = $&start"
end

* reference and block current at the end of the slow ramp
let iref = i(vp3)[length(time)-1] * 1e9
echo "iref_na = $&iref"
let block = i(vb3)[length(time)-1] * 1e9
echo "bias_na = $&block"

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
  echo "dip_restart_us = $&restart"
end

* restart of rig 1 from its forced zero, against its currents before the force
* A core that never comes back reads as the whole time left after release.
let released = vecmax(time * (v(hold) gt 0.5))
let ip = i(vp1)
let in = -i(vn1)
let late = time * ((abs(ip - ipf1) gt 0.1*ipf1) or (abs(in - inf1) gt 0.1*inf1))
let restart = (vecmax(late) - released) * 1e6
echo "restart_us = $&restart"

ac dec 20 1k 1g
let ratio = v(vbn4) / v(loop4)
let gain = vecmax(db(ratio))
echo "loop_gain_db = $&gain"
.endc
.end
