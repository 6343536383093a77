* lasdemod output buffer

.subckt lasdemod_buf decision out vdd vss

* sharpening stages, tapered by about 2
* The slicer's port stage drives decision with an edge of a few nanoseconds.
XMP2 n2 decision vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN2 n2 decision vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* output stage
XMP4 out n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN4 out n3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
XW1 decision vss cparasitic c=0.5f
XW2 n2 vss cparasitic c=0.5f
XW3 n3 vss cparasitic c=0.5f
XWO out vss cparasitic c=5f
.ends
