* lasdemod output buffer

.subckt lasdemod_buf cmp out vdd vss

* starved first stage
* cmp slews for tens of nanoseconds, so rail-gated long devices limit the crowbar
* current of this stage while cmp crosses mid-supply. The source nodes ride on the
* limiters' own channel capacitance during an edge, which is why shorter limiters cost more.
XMLP sp vss vdd vdd sg13_lv_pmos w=0.3u l=10u
XMP1 n1 cmp sp vdd sg13_lv_pmos w=0.5u l=0.5u       ; strong side lifts the threshold toward mid-supply
XMN1 n1 cmp sn vss sg13_lv_nmos w=0.15u l=2u
XMLN sn vdd vss vss sg13_lv_nmos w=0.15u l=60u

* sharpening stages, minimum size
* Each stage's crowbar charge grows with the square of its width at a given input edge.
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.15u l=0.13u

* output stage
XMP4 out n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; 0.3 ns edge into sg13g2_inv_1 at the slow corner
XMN4 out n3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads
XW1 n1 vss cparasitic c=0.5f
XW2 n2 vss cparasitic c=0.5f
XW3 n3 vss cparasitic c=0.5f
XWO out vss cparasitic c=5f
.ends
