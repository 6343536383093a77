* lasdemod slicing reference
.subckt lasdemod_ref env ref range vdd vss

* averaging RC
* Rr is eight segments of one 2000 um rppd. The kit's model puts half of a resistor's own
* capacitance on each terminal, which would hang about 95 fF on env. Split, the capacitance is
* spread along the line as in the layout, and only the near segments load env at chip rate.
XRr1 env r1 vss rppd w=0.5u l=250u              ; 1.0 MOhm in all, draws under a quarter of If
XRr2 r1 r2 vss rppd w=0.5u l=250u
XRr3 r2 r3 vss rppd w=0.5u l=250u
XRr4 r3 r4 vss rppd w=0.5u l=250u
XRr5 r4 r5 vss rppd w=0.5u l=250u
XRr6 r5 r6 vss rppd w=0.5u l=250u
XRr7 r6 r7 vss rppd w=0.5u l=250u
XRr8 r7 ref vss rppd w=0.5u l=250u
XCr ref vss cap_cmim w=6.8u l=6.8u              ; 70 fF, with the rppd's own capacitance Rr Cr is 170 ns
XW1 ref vss cparasitic c=3f

* slow-range capacitor
* The switch sits between the far plate and vdd, so ref touches only the plate and the switch
* sees logic levels whether or not the carrier is on.
XCx ref cx cap_cmim w=21u l=21u                 ; 0.66 pF, Rr Cr near 0.85 us
XS3 cx range vdd vdd sg13_lv_pmos w=1u l=0.5u   ; on while range is low, long to keep its off leakage small
.ends lasdemod_ref
