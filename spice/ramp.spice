* ramp: trimmed PMOS source into 10 pF with reset switch

.subckt ramp vdd vss pbias rrst trim0 trim1 trim2 trim3 out

* Every source unit is a self-cascode pair (1u/8u under 4u/2u, about 21 nA). From
* 0 to 0.85 V out at slow_cold a plain 8 um device changes its current by about 2% and
* the pair by 0.15% (schematic DC sweeps), within the 0.23 V of headroom left at the top.

* base segment, 40 units
XMB0 nb0 pbias vdd vdd sg13_lv_pmos w=1u l=8u m=40 $ code 0 is 40/47 of nominal, enough for fast_hot
XMB1 out pbias nb0 vdd sg13_lv_pmos w=4u l=2u m=40

* trim segments, 1 2 4 8 units
XMS0A n0 g0 vdd vdd sg13_lv_pmos w=1u l=8u m=1 $ 2.1% step
XMS0B out g0 n0 vdd sg13_lv_pmos w=4u l=2u m=1
XMS1A n1 g1 vdd vdd sg13_lv_pmos w=1u l=8u m=2
XMS1B out g1 n1 vdd sg13_lv_pmos w=4u l=2u m=2
XMS2A n2 g2 vdd vdd sg13_lv_pmos w=1u l=8u m=4
XMS2B out g2 n2 vdd sg13_lv_pmos w=4u l=2u m=4
XMS3A n3 g3 vdd vdd sg13_lv_pmos w=1u l=8u m=8
XMS3B out g3 n3 vdd sg13_lv_pmos w=4u l=2u m=8

* trim gate switches
* A set bit connects its segment gate to pbias, a clear bit ties it to vdd.
* The switches carry gate charge only, so no trim setting costs headroom.
XMT0AN t0n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT0AP t0n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT0BN t0 t0n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT0BP t0 t0n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG0N pbias t0 g0 vss sg13_lv_nmos w=1u l=0.13u
XMG0P pbias t0n g0 vdd sg13_lv_pmos w=1u l=0.13u
XMG0U g0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XMT1AN t1n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT1AP t1n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT1BN t1 t1n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT1BP t1 t1n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG1N pbias t1 g1 vss sg13_lv_nmos w=1u l=0.13u
XMG1P pbias t1n g1 vdd sg13_lv_pmos w=1u l=0.13u
XMG1U g1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XMT2AN t2n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT2AP t2n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT2BN t2 t2n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT2BP t2 t2n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG2N pbias t2 g2 vss sg13_lv_nmos w=2u l=0.13u
XMG2P pbias t2n g2 vdd sg13_lv_pmos w=2u l=0.13u
XMG2U g2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XMT3AN t3n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT3AP t3n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT3BN t3 t3n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT3BP t3 t3n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG3N pbias t3 g3 vss sg13_lv_nmos w=2u l=0.13u
XMG3P pbias t3n g3 vdd sg13_lv_pmos w=2u l=0.13u
XMG3U g3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* reset switch
XMR1N rrstn rrst vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR1P rrstn rrst vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2N rrstb rrstn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR2P rrstb rrstn vdd vdd sg13_lv_pmos w=1u l=0.13u
* The switch is a stack of two minimum-length devices because longer lv NMOS leak more
* in this kit (about 20 nA/um at L = 0.5 um, 3 nA/um at 0.13 um, fast_hot schematic).
XMRS1 out rrstb reset vss sg13_lv_nmos w=0.8u l=0.13u
XMRS2 reset rrstb vss vss sg13_lv_nmos w=0.8u l=0.13u
* The middle node carries only junctions, so the channel charge of the lower device pulled
* it to about -0.35 V at every release. The capacitor holds it near ground.
XCRM reset vss cap_cmim w=8u l=8u $ about 96 fF

* integrating capacitor, 8 x 1.25 pF
XC1 out vss cap_cmim w=28.86u l=28.86u
XC2 out vss cap_cmim w=28.86u l=28.86u
XC3 out vss cap_cmim w=28.86u l=28.86u
XC4 out vss cap_cmim w=28.86u l=28.86u
XC5 out vss cap_cmim w=28.86u l=28.86u
XC6 out vss cap_cmim w=28.86u l=28.86u
XC7 out vss cap_cmim w=28.86u l=28.86u
XC8 out vss cap_cmim w=28.86u l=28.86u

* wire loads
XCWO out vss cparasitic c=60f
XCWP pbias vss cparasitic c=40f

.ends ramp
