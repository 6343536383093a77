* lasdemod slicing reference
.subckt lasdemod_ref env ref rg vdd vss

* averaging RC
XRr env ref vss rppd w=0.5u l=2000u             ; 1.0 MOhm, draws under a quarter of If
XCr ref vss cap_cmim w=6.8u l=6.8u              ; 70 fF, with the rppd's own capacitance Rr Cr is 170 ns
XW1 ref vss cparasitic c=3f

* slow-range capacitor
XS3 ref rg cx vdd sg13_lv_pmos w=1u l=0.13u
XCx cx vss cap_cmim w=21u l=21u                 ; 0.66 pF, Rr Cr near 0.85 us
.ends lasdemod_ref
