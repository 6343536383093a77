* lasdemod slicer

.subckt lasdemod_slicer env ref trim3 trim2 trim1 trim0 cmp vbp vbn vdd vss

* tail, five units, no cascode to leave 0.15 V across it at 1.1 V with inputs at 0.6 V
XMT tail vbp vdd vdd sg13_lv_pmos w=1u l=4u m=5

* input pair
* Short and wide gives a lower source-gate voltage than 16u/0.5u with under a third of
* the gate area, which keeps the load on env small. The wells sit at vdd, and the body
* effect keeps the pair conducting down to -0.25 V.
XM1A a env tail vdd sg13_lv_pmos w=8u l=0.15u ng=2  ; halves on the diagonals of a quad
XM1B a env tail vdd sg13_lv_pmos w=8u l=0.15u ng=2
XM2A b ref tail vdd sg13_lv_pmos w=8u l=0.15u ng=2
XM2B b ref tail vdd sg13_lv_pmos w=8u l=0.15u ng=2

* folded branches
* Small diodes keep a and b fast and low enough for the pair at -0.25 V. The cross-coupled
* pair at 0.7 of the diodes adds gain without latching, which divides the offset of the
* output stage.
XMN1A a a vss vss sg13_lv_nmos w=1u l=0.5u      ; halves placed ABBA in the row
XMN1B a a vss vss sg13_lv_nmos w=1u l=0.5u
XMN2A b b vss vss sg13_lv_nmos w=1u l=0.5u
XMN2B b b vss vss sg13_lv_nmos w=1u l=0.5u
XMX1A a b vss vss sg13_lv_nmos w=0.7u l=0.5u
XMX1B a b vss vss sg13_lv_nmos w=0.7u l=0.5u
XMX2A b a vss vss sg13_lv_nmos w=0.7u l=0.5u
XMX2B b a vss vss sg13_lv_nmos w=0.7u l=0.5u

* output stage
* The sinks copy the diodes one to one. A smaller copy saved current but slewed cmp too
* slowly for single 100 ns chips.
XMO1A mirror a vss vss sg13_lv_nmos w=1u l=0.5u ; halves at the ends of the diode row
XMO1B mirror a vss vss sg13_lv_nmos w=1u l=0.5u
XMO2A cmp b vss vss sg13_lv_nmos w=1u l=0.5u
XMO2B cmp b vss vss sg13_lv_nmos w=1u l=0.5u
XMP1 mirror mirror vdd vdd sg13_lv_pmos w=0.6u l=0.3u
XMP2 cmp mirror vdd vdd sg13_lv_pmos w=0.6u l=0.3u

* hysteresis
* About 10 nA is steered into the branch that is already winning. The hold inverter is
* starved to one bias unit (about 50 nA) on each side, which caps its crowbar current
* while cmp crosses mid-supply and also delays the steering a little, which evens out
* the rise and fall delays.
XIP hold cmp hp vdd sg13_lv_pmos w=0.15u l=1u
XIN hold cmp hn vss sg13_lv_nmos w=0.15u l=1u
XLP hp vbp vdd vdd sg13_lv_pmos w=1u l=4u
XLN hn vbn vss vss sg13_lv_nmos w=1u l=4u
XH hsrc vbp vdd vdd sg13_lv_pmos w=1u l=20u
XHA a hold hsrc vdd sg13_lv_pmos w=0.3u l=0.13u
XHB b cmp hsrc vdd sg13_lv_pmos w=0.3u l=0.13u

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
