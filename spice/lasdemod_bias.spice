* lasdemod bias reference

* The loop is closed at the gate of MN2 (port loop). Only the loop-gain testbench
* opens it; every other user instantiates lasdemod_bias below.
.subckt lasdemod_bias_core vbp vbn vcp loop vdd vss

* core
* MN2 runs at a quarter of MN1's current density, so the loop gain is about 1/(1+ln 4).
* MN2 keeps the 4 um length. At 2 um its DIBL makes the current rise by more than
* 10 % from 1.0 V to 1.3 V at the fast corner.
* RR sets 100 nA in MP1 at typical. rppd keeps the spread over corners smaller than rhigh.
* MP1 drives only pc, so the mirror gates on vbp stay outside the loop.
* MNC lifts nc one gate-source drop above vbn to bias the cascode of MNO.
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u
XMN2 pc loop deg vss sg13_lv_nmos w=1u l=4u m=8
XRR deg vss vss rppd w=0.5u l=53u b=19
XMP1 pc pc vdd vdd sg13_lv_pmos w=1u l=4u m=2
XMP2 nc pc vdd vdd sg13_lv_pmos w=1u l=4u
XMNC nc nc vbn vss sg13_lv_nmos w=1u l=2u

* vbp line
* MPO is two units, and its 100 nA sets the time constant of the loaded line.
* MNO must be cascoded. Without MNOC its drain follows vdd, and DIBL moves the unit
* current by more than 10 % while a slow supply ramp goes from 1.0 V to 1.2 V.
* MNOC runs at MNC's density, so MNO's drain sits at vbn like MN1's.
XMNO no vbn vss vss sg13_lv_nmos w=1u l=4u m=2
XMNOC vbp nc no vss sg13_lv_nmos w=1u l=2u m=2
XMPO vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u m=2

* vbp kick
* MPS is one unit on vbp and MNS sinks about 0.7 of one at its high drain voltage,
* so MK pulls the line down only while the units carry less than about 80 % of their
* final current. A wider MNS leaves MK partly on at the fast corner.
* MK at 0.5u/2u gives the shortest start at the slow corner. A weaker MK slews the
* line too slowly, and a stronger one also starts it later.
XMPS sense vbp vdd vdd sg13_lv_pmos w=1u l=4u
XMNS sense vbn vss vss sg13_lv_nmos w=0.7u l=4u
XMK vss sense vbp vdd sg13_lv_pmos w=0.5u l=2u

* cascode bias
* MPC is a copy of the w=1u l=1u cascode at the same 50 nA, so the unit under a cascode
* sits at the drop on RC, 0.22 to 0.24 V over the corners.
XMN3 vcp vbn vss vss sg13_lv_nmos w=1u l=4u
XMPC vcp vcp top vdd sg13_lv_pmos w=1u l=1u
XRC vdd top vss rhigh w=0.5u l=115u b=9

* start-up
* MSW feeds MSM and MS until MSD takes the whole of its current. MS then sits with
* its gate below vbn and draws nothing.
* MSD is wide and short, so it holds start near 60 mV once the core runs.
* MSW sets how soon the core starts on a fast ramp at the slow corner. It draws about
* 110 nA at typical, and a longer MSW misses the 1 us start at the slow corner.
XMSW start vss vdd vdd sg13_lv_pmos w=0.15u l=50u
XMSM start start vbn vss sg13_lv_nmos w=1u l=2u
XMS pc start vbn vss sg13_lv_nmos w=1u l=2u
XMSD start vbn vss vss sg13_lv_nmos w=2u l=1u

* wire loads inside the block
XWP vbp vss cparasitic c=20f
XWN vbn vss cparasitic c=10f
XWC vcp vss cparasitic c=10f
XWPC pc vss cparasitic c=5f
.ends

.subckt lasdemod_bias vbp vbn vcp vdd vss
Xcore vbp vbn vcp vbn vdd vss lasdemod_bias_core
.ends
