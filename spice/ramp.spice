* ramp: trimmed PMOS source into 10 pF with reset switch

* source group: units and their cascode
* Every unit is a self-cascode pair (1u/8u under 4u/2u, about 21 nA), and a group of them reaches
* out through one PMOS cascode, so the units' drains stay off the ramp node. Without the cascode
* their drain junctions leaked about 90 pA a unit into out at fast_hot and moved the current by
* 0.7% over the ramp.
.subckt rampsource vdd gate cascode out units=1
XMA mid gate vdd vdd sg13_lv_pmos w=1u l=8u m={units}
XMB drain gate mid vdd sg13_lv_pmos w=4u l=2u m={units}
XMC out cascode drain vdd sg13_lv_pmos w=0.25u l=1u m={units} $ narrow, its own drain junction is all that out sees
.ends rampsource

.subckt ramp vdd vss pbias pcas rrst trim0 trim1 trim2 trim3 out

* base, 40 units
XBASE vdd pbias pcas out rampsource units=40 $ code 0 is 40/47 of nominal, enough for fast_hot

* trim segments, 1 2 4 8 units
XSEG0 vdd g0 c0 out rampsource units=1 $ 2.1% step
XSEG1 vdd g1 c1 out rampsource units=2
XSEG2 vdd g2 c2 out rampsource units=4
XSEG3 vdd g3 c3 out rampsource units=8

* trim gate switches
* A set bit connects its segment's unit gates to pbias and its cascode gate to pcas, a clear bit
* ties both to vdd. The switches carry gate charge only, so no trim setting costs headroom. With
* the cascode left on, an off segment's drain node, charged high in power-down, would drain into
* the ramp for about a microsecond after wake.
XMT0AN t0n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT0AP t0n trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT0BN t0 t0n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT0BP t0 t0n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG0N pbias t0 g0 vss sg13_lv_nmos w=1u l=0.13u
XMG0P pbias t0n g0 vdd sg13_lv_pmos w=1u l=0.13u
XMG0U g0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMH0N pcas t0 c0 vss sg13_lv_nmos w=1u l=0.13u
XMH0P pcas t0n c0 vdd sg13_lv_pmos w=1u l=0.13u
XMH0U c0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XMT1AN t1n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT1AP t1n trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT1BN t1 t1n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT1BP t1 t1n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG1N pbias t1 g1 vss sg13_lv_nmos w=1u l=0.13u
XMG1P pbias t1n g1 vdd sg13_lv_pmos w=1u l=0.13u
XMG1U g1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMH1N pcas t1 c1 vss sg13_lv_nmos w=1u l=0.13u
XMH1P pcas t1n c1 vdd sg13_lv_pmos w=1u l=0.13u
XMH1U c1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XMT2AN t2n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT2AP t2n trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT2BN t2 t2n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT2BP t2 t2n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG2N pbias t2 g2 vss sg13_lv_nmos w=2u l=0.13u
XMG2P pbias t2n g2 vdd sg13_lv_pmos w=2u l=0.13u
XMG2U g2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMH2N pcas t2 c2 vss sg13_lv_nmos w=1u l=0.13u
XMH2P pcas t2n c2 vdd sg13_lv_pmos w=1u l=0.13u
XMH2U c2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

XMT3AN t3n trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT3AP t3n trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT3BN t3 t3n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT3BP t3 t3n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMG3N pbias t3 g3 vss sg13_lv_nmos w=2u l=0.13u
XMG3P pbias t3n g3 vdd sg13_lv_pmos w=2u l=0.13u
XMG3U g3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMH3N pcas t3 c3 vss sg13_lv_nmos w=1u l=0.13u
XMH3P pcas t3n c3 vdd sg13_lv_pmos w=1u l=0.13u
XMH3U c3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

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

* integrating capacitor, 8 x 1.25 pF and a trim
XC1 out vss cap_cmim w=28.86u l=28.86u
XC2 out vss cap_cmim w=28.86u l=28.86u
XC3 out vss cap_cmim w=28.86u l=28.86u
XC4 out vss cap_cmim w=28.86u l=28.86u
XC5 out vss cap_cmim w=28.86u l=28.86u
XC6 out vss cap_cmim w=28.86u l=28.86u
XC7 out vss cap_cmim w=28.86u l=28.86u
XC8 out vss cap_cmim w=28.86u l=28.86u
XC9 out vss cap_cmim w=7.6u l=7.6u $ about 87 fF, puts the nominal slope back near code 7 after the cascodes took about 0.15 pF of drains off out

* wire loads
XCWO out vss cparasitic c=60f
XCWP pbias vss cparasitic c=40f
XCWC pcas vss cparasitic c=30f

.ends ramp
