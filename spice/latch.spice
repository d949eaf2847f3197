* agave-ramp StrongARM latch with NAND SR output
* q goes high when inp is above inn at the strobe. pd_b low holds q low.
.subckt latch vdd vss inp inn strobe pd_b q

* input pair and clocked tail
XMtail tail strobe vss vss sg13_lv_nmos w=2u l=0.13u
XMinp dp inp tail vss sg13_lv_nmos w=2u l=0.25u $ offset is divided by the preamplifier gain ahead
XMinn dn inn tail vss sg13_lv_nmos w=2u l=0.25u

* cross-coupled pair
XMnp outp outn dp vss sg13_lv_nmos w=1u l=0.13u
XMnn outn outp dn vss sg13_lv_nmos w=1u l=0.13u
XMpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge
XMrp outp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrn outn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrdp dp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrdn dn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch, set by outp low
* outp and outn each gate the bottom device of a stack, whose drain then sits at vss in either state
* of the latch, so the two see the same gate load.
XMs1 qi outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs2 qi qbi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs5 qi vdd s2 vss sg13_lv_nmos w=0.75u l=0.13u $ always on, makes the set stack as deep as the reset stack
XMs4 s2 qbi s1 vss sg13_lv_nmos w=0.75u l=0.13u $ as XMr5
XMs3 s1 outp vss vss sg13_lv_nmos w=0.75u l=0.13u $ as XMr4, the same gate load on outp as on outn
XMs6 qi vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ always off, the drain load that XMr3 puts on qbi
XMr1 qbi outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 qbi qi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 qbi pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pd_b low resets, since an operating point leaves the SR latch undefined
XMr6 qbi pd_b r2 vss sg13_lv_nmos w=0.75u l=0.13u
XMr5 r2 qi r1 vss sg13_lv_nmos w=0.75u l=0.13u
XMr4 r1 outn vss vss sg13_lv_nmos w=0.75u l=0.13u

* output buffer
XMo1 qb qi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo2 qb qi vdd vdd sg13_lv_pmos w=1u l=0.13u
XMo3 q qb vss vss sg13_lv_nmos w=1u l=0.13u
XMo4 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends latch
