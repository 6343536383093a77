* lasdemod bias reference

* The loop is closed at the gate of MN2 (port loop). Only the loop-gain testbench
* opens it; every other user instantiates lasdemod_bias below.
.subckt lasdemod_bias_core vbp vbn vcp loop vdd vss

* core
* MN2 runs at a quarter of MN1's current density, so the loop gain is about 1/(1+ln 4).
* RR sets 100 nA in MP1 at typical. rppd keeps the spread over corners smaller than rhigh.
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u
XMN2 vbp loop deg vss sg13_lv_nmos w=1u l=4u m=8
XRR deg vss vss rppd w=0.5u l=53u b=19
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u m=2
XMP2 vbn vbp vdd vdd sg13_lv_pmos w=1u l=4u

* cascode bias
* MPC is a copy of the w=1u l=1u cascode at the same 50 nA, so the unit under a cascode
* sits at the drop on RC, 0.22 to 0.24 V over the corners.
XMN3 vcp vbn vss vss sg13_lv_nmos w=1u l=4u
XMPC vcp vcp top vdd sg13_lv_pmos w=1u l=1u
XRC vdd top vss rhigh w=0.5u l=115u b=9

* start-up
* MSW feeds MSM and MS until MSD takes the whole of its current, which happens near half
* the final core current. MS then sits with its gate below vbn and draws nothing.
* MSW is long because it must carry well under the core current with its gate at vdd.
* MS sets the kick. A stronger MS starts the slow corner sooner but overshoots at the
* fast corner, and this size balances the two.
XMSW vdd vdd start vss sg13_lv_nmos w=0.15u l=300u
XMSM start start vbn vss sg13_lv_nmos w=1u l=2u
XMS vbp start vbn vss sg13_lv_nmos w=1u l=2u
XMSD start vbn vss vss sg13_lv_nmos w=2u l=1u

* wire loads inside the block
XWP vbp vss cparasitic c=20f
XWN vbn vss cparasitic c=10f
XWC vcp vss cparasitic c=10f
.ends

.subckt lasdemod_bias vbp vbn vcp vdd vss
Xcore vbp vbn vcp vbn vdd vss lasdemod_bias_core
.ends
