* lasdemod output buffer

.subckt lasdemod_buf cmp out vdd vss

* first stage, long channel
* cmp slews for nanoseconds, so this stage is kept weak to limit its crowbar current
* while cmp crosses mid-supply. It still drives the small second stage within a nanosecond.
XMP1 n1 cmp vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMN1 n1 cmp vss vss sg13_lv_nmos w=0.15u l=0.5u

* sharpening stages, tapered by about 2
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMN2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP3 n3 n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN3 n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* output stage
XMP4 out n3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN4 out n3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads
XW1 n1 vss cparasitic c=0.5f
XW2 n2 vss cparasitic c=0.5f
XW3 n3 vss cparasitic c=0.5f
XWO out vss cparasitic c=5f
.ends
