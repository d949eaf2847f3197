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
XMs1 qi outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs2 qi qbi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMs3 qi outp s1 vss sg13_lv_nmos w=0.5u l=0.13u
XMs4 s1 qbi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr1 qbi outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr2 qbi qi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMr3 qbi pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pd_b low resets, since an operating point leaves the SR latch undefined
XMr4 qbi outn r1 vss sg13_lv_nmos w=0.75u l=0.13u
XMr5 r1 qi r2 vss sg13_lv_nmos w=0.75u l=0.13u
XMr6 r2 pd_b vss vss sg13_lv_nmos w=0.75u l=0.13u

* output buffer
XMo1 qb qi vss vss sg13_lv_nmos w=0.5u l=0.13u
XMo2 qb qi vdd vdd sg13_lv_pmos w=1u l=0.13u
XMo3 q qb vss vss sg13_lv_nmos w=1u l=0.13u
XMo4 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends latch
