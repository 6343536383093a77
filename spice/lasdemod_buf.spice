* trial inverter
.subckt lasdemod_buf cmp out vdd vss
XMP out cmp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN out cmp vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
