* lasdemod level shifter
.subckt lasdemod_shifter rf env rg range vbp vcp vdd vss

* stage 1 clamp
XC1 v1 rf cap_cmim w=20u l=20u                  ; 0.6 pF, 0.95 of the carrier onto v1
XD1 vss vss v1 vss sg13_lv_pmos w=28u l=0.5u ng=4 ; top near 0.2 V at 5 nA, width bounded by port capacitance
XI1 i1 vbp vdd vdd sg13_lv_pmos w=1u l=40u      ; 5 nA, low enough for 100 mV of shift on v1 at ss
XI1k i1m vcp i1 vdd sg13_lv_pmos w=1u l=1u
XI1m v1 vss i1m vdd sg13_lv_pmos w=1u l=1u      ; second cascode splits vdd plus the trough

* stage 2 clamp
XC2 sh v1 cap_cmim w=12.8u l=12.8u              ; 0.25 pF, about 15 times the shunt on sh
XD2 vss vss sh vss sg13_lv_pmos w=12u l=0.5u ng=4 ; top near 0.16 V at 5 nA
XI2 i2 vbp vdd vdd sg13_lv_pmos w=1u l=40u      ; 5 nA, one tenth of a mirror unit
XI2k i2m vcp i2 vdd sg13_lv_pmos w=1u l=1u
XI2m sh vss i2m vdd sg13_lv_pmos w=1u l=1u

* slow-range clamp capacitors
* In the fast range p1 floats, and after onset its tops rose above rg and emptied it into v1
* through S1 at about 28 nA. Dp1 clamps p1's own tops to vss, so S1 stays off.
XX1 p1 rf cap_cmim w=28.2u l=28.2u              ; 1.2 pF, triples the stage 1 hold
XS1 p1 rg v1 vss sg13_lv_pmos w=1u l=0.5u       ; equalizes near the tops only, long for low leakage
XDp1 vss vss p1 vss sg13_lv_pmos w=0.5u l=0.5u  ; small, p1 has no compensation current and X1 puts it on the port
XX2 p2 v1 cap_cmim w=18.2u l=18.2u              ; 0.5 pF, triples the stage 2 hold
XS2 p2 rg sh vss sg13_lv_pmos w=1u l=0.5u

* range rectifier
* The wells of Da and Db sit on range, at vss in the slow range for a strong doubler and at
* vdd in the fast range, where a floats up to about 0.9 V. Ps closes the pump onto rg in the
* fast range, so its charge circulates and g stays near rg instead of rising above vdd.
XCa rf a cap_cmim w=8.1u l=8.1u                 ; 0.1 pF, a few fF of port load behind it
XDa g g a range sg13_lv_pmos w=4u l=0.13u       ; short and wide, the clamp must settle within a lead-in
XDb a a rg range sg13_lv_pmos w=2u l=0.13u
XCs rg vss cap_cmim w=5.7u l=5.7u               ; 50 fF, only switch gates hang on rg
XCg g vss cap_cmim w=6u l=6u                    ; holds g against the carrier through Da
XNc g vdd gm vss sg13_lv_nmos w=1u l=0.5u
XNs gm rangeb vss vss sg13_lv_nmos w=1u l=0.5u
XPs g vss rg vdd sg13_lv_pmos w=1u l=1u         ; off in the slow range, where g is at vss and rg below it

* range inverter
XPi rangeb range vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XNi rangeb range vss vss sg13_lv_nmos w=0.5u l=0.5u

* rg pull-up
XPa pu2 rangeb vdd vdd sg13_lv_pmos w=1u l=1u
XPm pu3 vbp pu2 vdd sg13_lv_pmos w=1u l=40u     ; 5 nA, holds rg at every corner
XPc rg vss pu3 vdd sg13_lv_pmos w=1u l=1u       ; takes the drop when rg is below ground
XL vss vss rg vdd sg13_lv_pmos w=0.15u l=8u     ; weak diode, rg near 0.5 V and 0.27 V above the clamp tops

* trough follower
* Mf keeps its n-well at vdd. With the well on env, the gate-to-well capacitance couples the
* carrier onto env and the chip swing came out smaller than with the well at vdd.
XMf vss sh env vdd sg13_lv_pmos w=0.8u l=0.5u   ; env high chip near 0.17 V at 400 mV
XFa fa vbp vdd vdd sg13_lv_pmos w=1u l=4u m=8   ; 400 nA
XFk env vcp fa vdd sg13_lv_pmos w=1u l=1u m=8
.ends lasdemod_shifter
