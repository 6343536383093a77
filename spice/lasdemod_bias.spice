* lasdemod bias reference

* The loop is closed at the gate of MN2 (port loop). Only the loop-gain testbench
* opens it. Every other user instantiates lasdemod_bias below.
.subckt lasdemod_bias_core vbp vbn vcp vbo loop vdd vss

* core
XMN1 vbn vbn vss vss sg13_lv_nmos w=1u l=4u           ; 50 nA, a unit
XMN2 pc loop deg vss sg13_lv_nmos w=1u l=4u m=8       ; quarter density, loop gain about 1/(1+ln 4)
XRR deg vss vss rppd w=0.5u l=53u b=19                ; 100 nA in MP1, rppd spreads less than rhigh
XMP1 pc pc vdd vdd sg13_lv_pmos w=1u l=4u m=2         ; drives only pc, so the vbp gates stay outside the loop
XMP2 nc pc vdd vdd sg13_lv_pmos w=1u l=4u
XMNC nc nc vbn vss sg13_lv_nmos w=1u l=2u             ; lifts nc one drop above vbn for MNOC

* vbn line
* The slicer's fold sinks (45 um2 of gate) hang on a line of their own, vbo, so that they
* stay out of the core's loop, whose node vbn settles with C/gm. While the clamp holds
* (arm high) MTIE ties the line to vbn, which the feeder drives; then the line's own diode
* holds it at the same density.
XMPN vbo pc vdd vdd sg13_lv_pmos w=1u l=4u            ; one unit from pc
XMNN vbo vbo vss vss sg13_lv_nmos w=1u l=4u           ; a unit, the density of MN1
XMTIE vbo arm vbn vss sg13_lv_nmos w=0.5u l=0.13u

* vbp line
* The top level hangs about 260 um2 of gate on vbp, on which one unit's diode has a time
* constant of about 1.4 us at typical.
XMNO no vbn vss vss sg13_lv_nmos w=1u l=4u m=4       ; four units feed the line, for four times the gm
XMNOC vbp nc no vss sg13_lv_nmos w=1u l=2u m=4      ; without it DIBL moves the unit by 10 % over a ramp
XMPO vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u m=4

* vbp kick
* MK pulls the line down only while the units carry less than about 80 % of their
* final current (MNS sinks 0.7 of what MPS sources at its high drain voltage).
XMPS sense vbp vdd vdd sg13_lv_pmos w=1u l=4u        ; one unit
XMNS sense vbn vss vss sg13_lv_nmos w=0.7u l=4u      ; a wider MNS leaves MK partly on at the fast corner
XMK vss sense vbp vdd sg13_lv_pmos w=0.5u l=2u        ; wider starts sooner at slow, narrower undershoots less at typical

* cascode bias
XMN3 vcp vbn vss vss sg13_lv_nmos w=0.5u l=4u         ; half a unit
XMPC vcp vcp top vdd sg13_lv_pmos w=0.5u l=1u         ; density of the w=1u l=1u cascodes at one unit
XRC vdd top vss rhigh w=0.5u l=230u b=9               ; 0.22 to 0.24 V under each cascode

* start-up feeder
* MSW injects into vbn through MSM and MS until MSD takes its current. MSE holds en
* low while start is up, and once start falls MPE lifts en and MSO cuts the feeder.
XMSO start en feed vdd sg13_lv_pmos w=0.3u l=0.13u     ; small gate, so a fast ramp cannot couple en up
XMSW feed vss vdd vdd sg13_lv_pmos w=0.15u l=50u      ; 110 nA at typical while on, its channel charge comes from vdd
XMSM start start vbn vss sg13_lv_nmos w=1u l=2u
XMS pc start vbn vss sg13_lv_nmos w=1u l=2u
XMSD start vbn vss vss sg13_lv_nmos w=1.9u l=1u       ; takes the whole of MSW once the core runs; narrower keeps
*                                                       the feeder on longer, quicker at slow but overshooting at typical
XMPE en pc vdd vdd sg13_lv_pmos w=1u l=4u             ; conducts only while en charges
XMSE en start vss vss sg13_lv_nmos w=0.5u l=0.5u
XCE en vss cap_cmim w=5u l=5u                         ; holds en low through a 0.1 us ramp and sets how long the clamp holds vbp:
*                                                       shorter starts later at typical, longer at fast

* re-arm
* MPR sources a fixed current that half a unit in MND takes only while the core runs above
* about half of its current. Below that weak rises, and MSR holds en low so the feeder runs again.
XMPR weak vss vdd vdd sg13_lv_pmos w=0.15u l=440u     ; about 12 nA at typical, long enough to pay for the clamp's leakage
XMND weak vbn vss vss sg13_lv_nmos w=0.5u l=4u
XMWD weak weak vss vss sg13_lv_nmos w=0.5u l=4u       ; clamps weak near a threshold, so it falls soon after the core starts
XMSR en weak vss vss sg13_lv_nmos w=1u l=4u           ; twice MWD

* restart clamp
* While en is low, vbp is tied to a replica of its own diode and sink at four units of
* current beside the line's four, so the line settles in about half its own time constant
* and the kick's undershoot is taken out. Both halves switch on one sharp edge, because a
* diode left on alone lifts vbp. Nothing conducts once en is high.
XMAP arm en vdd vdd sg13_lv_pmos w=0.15u l=0.13u      ; minimum size, longer inverters leak several nA at the fast corner
XMAN arm en vss vss sg13_lv_nmos w=0.15u l=0.13u
XMRP ready arm vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMRN ready arm vss vss sg13_lv_nmos w=0.15u l=0.13u
XMCN vbp vbn tail vss sg13_lv_nmos w=1u l=4u m=4      ; no cascode, so DIBL sets the replica level low
XMCS tail arm vss vss sg13_lv_nmos w=0.3u l=0.13u
XMCT head ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMCP vbp vbp head vdd sg13_lv_pmos w=1u l=4u m=5      ; one unit more than the sink makes up for it

* wire loads inside the block
XWP vbp vss cparasitic c=20f
XWN vbn vss cparasitic c=10f
XWO vbo vss cparasitic c=10f
XWC vcp vss cparasitic c=10f
XWPC pc vss cparasitic c=5f
XWE en vss cparasitic c=2f
XWW weak vss cparasitic c=2f
XWA arm vss cparasitic c=2f
XWR ready vss cparasitic c=2f
.ends

.subckt lasdemod_bias vbp vbn vcp vdd vss
Xcore vbp vbnc vcp vbn vbnc vdd vss lasdemod_bias_core
.ends
