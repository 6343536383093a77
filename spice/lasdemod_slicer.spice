* lasdemod slicer

.subckt lasdemod_slicer env ref trim3 trim2 trim1 trim0 cmp vbp vbn vdd vss

* tail, four units, no cascode to leave 0.15 V across it at 1.1 V with inputs at 0.6 V
XMT tail vbp vdd vdd sg13_lv_pmos w=1u l=4u m=4

* input pair
* The wells sit at vdd, so the body effect raises the source-gate voltage at low inputs
* and keeps the pair conducting down to -0.25 V. 8 um2 gives about 0.8 mV of threshold sigma,
* and the width keeps 0.15 V across the tail at 1.1 V.
XM1 a env tail vdd sg13_lv_pmos w=16u l=0.5u
XM2 b ref tail vdd sg13_lv_pmos w=16u l=0.5u

* folded branches
* Wide diodes keep a and b near 0.1 V so the pair stays out of triode. The cross-coupled
* pair at 0.6 of the diodes adds gain without latching, which divides the offset of the
* single-ended output stage.
XMN1 a a vss vss sg13_lv_nmos w=4u l=1u
XMN2 b b vss vss sg13_lv_nmos w=4u l=1u
XMX1 a b vss vss sg13_lv_nmos w=2.4u l=1u
XMX2 b a vss vss sg13_lv_nmos w=2.4u l=1u

* output stage
XMO1 mirror a vss vss sg13_lv_nmos w=4u l=1u
XMO2 cmp b vss vss sg13_lv_nmos w=4u l=1u
XMP1 mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u
XMP2 cmp mirror vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* hysteresis
* About 35 nA is steered into the branch that is already winning. Both switches are
* driven from the same inverter chain so that the two trip points move by equal amounts.
XHI cmp hold vdd vss lasdemod_slicer_inv
XHJ hold release vdd vss lasdemod_slicer_inv
XH hsrc vbp vdd vdd sg13_lv_pmos w=1u l=7u
XHA a hold hsrc vdd sg13_lv_pmos w=0.3u l=0.13u
XHB b release hsrc vdd sg13_lv_pmos w=0.3u l=0.13u

* trim decoding
XTI0 trim0 bar0 vdd vss lasdemod_slicer_inv
XTI1 trim1 bar1 vdd vss lasdemod_slicer_inv
XTI2 trim2 bar2 vdd vss lasdemod_slicer_inv
XTI3 trim3 bar3 vdd vss lasdemod_slicer_inv

* trim DAC
* Each bit steers its current into a when set and into b when clear. The extra LSB on b
* balances code 1000. One LSB source is 1/13.3 of a unit, about 3.8 nA.
XD0 d0 vbp vdd vdd sg13_lv_pmos w=0.3u l=16u
XD1 d1 vbp vdd vdd sg13_lv_pmos w=0.3u l=16u m=2
XD2 d2 vbp vdd vdd sg13_lv_pmos w=0.3u l=16u m=4
XD3 d3 vbp vdd vdd sg13_lv_pmos w=0.3u l=16u m=8
XDB b vbp vdd vdd sg13_lv_pmos w=0.3u l=16u
XSA0 a bar0 d0 vdd sg13_lv_pmos w=0.3u l=0.13u
XSB0 b trim0 d0 vdd sg13_lv_pmos w=0.3u l=0.13u
XSA1 a bar1 d1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSB1 b trim1 d1 vdd sg13_lv_pmos w=0.3u l=0.13u
XSA2 a bar2 d2 vdd sg13_lv_pmos w=0.3u l=0.13u
XSB2 b trim2 d2 vdd sg13_lv_pmos w=0.3u l=0.13u
XSA3 a bar3 d3 vdd sg13_lv_pmos w=0.3u l=0.13u
XSB3 b trim3 d3 vdd sg13_lv_pmos w=0.3u l=0.13u

* wire loads
XWT tail vss cparasitic c=3f
XWA a vss cparasitic c=3f
XWB b vss cparasitic c=3f
XWO cmp vss cparasitic c=2f
.ends

.subckt lasdemod_slicer_inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
