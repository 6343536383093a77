* lasdemod slicer

.subckt lasdemod_slicer env ref trim3 trim2 trim1 trim0 decision vbp vbn vdd vss

* tail, six units
XMT tail vbp vdd vdd sg13_lv_pmos w=1u l=4u m=6

* input quad
* Short and wide gives a low source-gate voltage for the top of the input window, and the
* body effect (wells at vdd) keeps the pair conducting down to -0.25 V.
XM1A a env tail vdd sg13_lv_pmos w=4u l=0.15u ng=2  ; halves on the diagonals of a quad
XM1B a env tail vdd sg13_lv_pmos w=4u l=0.15u ng=2
XM2A b ref tail vdd sg13_lv_pmos w=4u l=0.15u ng=2
XM2B b ref tail vdd sg13_lv_pmos w=4u l=0.15u ng=2

* fold sinks
* Their gates sit on vbn, so their matched area loads no signal node.
XMS1A a vbn vss vss sg13_lv_nmos w=2.8u l=4u         ; halves placed ABBA in the row
XMS1B a vbn vss vss sg13_lv_nmos w=2.8u l=4u
XMS2A b vbn vss vss sg13_lv_nmos w=2.8u l=4u
XMS2B b vbn vss vss sg13_lv_nmos w=2.8u l=4u

* cascode bias
* One unit into a long diode sets vcn, which holds a and b near 0.1 V, low enough for the
* pair at -0.25 V and high enough to keep the fold sinks saturated.
XMCP vcn vbp vdd vdd sg13_lv_pmos w=1u l=4u
XMCN vcn vcn vss vss sg13_lv_nmos w=0.15u l=16u

* cascodes and mirror
XMC1 cmp vcn a vss sg13_lv_nmos w=0.5u l=0.5u
XMC2 mirror vcn b vss sg13_lv_nmos w=0.5u l=0.5u
XMP1 mirror mirror vdd vdd sg13_lv_pmos w=0.5u l=1u
XMP2 cmp mirror vdd vdd sg13_lv_pmos w=0.5u l=1u

* port stage
* A minimum inverter, unstarved. Its gates are the smallest load on cmp, and the kick below
* carries cmp through its threshold quickly, which bounds its crowbar charge per edge.
XPP decision cmp vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XPN decision cmp vss vss sg13_lv_nmos w=0.15u l=0.13u

* hold inverter and kick
* hold follows cmp through two inversions. XKN and XKP are gates used as capacitors
* between hold and cmp, one for each half of hold's swing. They couple hold's edge back
* onto cmp, which adds no static hysteresis.
XIP hold decision vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XIN hold decision vss vss sg13_lv_nmos w=0.15u l=0.13u
XKN hold cmp hold vss sg13_lv_nmos w=0.3u l=0.13u
XKP hold cmp hold vdd sg13_lv_pmos w=0.3u l=0.13u

* hysteresis
* XH is 0.7 of a quarter unit (about 9 nA), a fixed ratio to the tail and to the trim units.
* A full quarter unit took about 1 mV more of the overdrive at 70 C, which the first chips after
* the lead-in can't spare. Narrower would take the half hysteresis of some trim samples toward 2 mV.
* decision and hold switch it fully into the branch that is already winning.
XH hsrc vbp vdd vdd sg13_lv_pmos w=0.35u l=8u
XHA a decision hsrc vdd sg13_lv_pmos w=0.3u l=0.13u
XHB b hold hsrc vdd sg13_lv_pmos w=0.3u l=0.13u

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
.ends

.subckt lasdemod_slicer_inv in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN out in vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
