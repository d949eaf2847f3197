* bias: nbias and pbias lines with power-down and wake boost

.subckt bias vdd vss iref pd nbias pbias ref_en

* pd buffering
XMI1N pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI1P pdn pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2N pdb pdn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI2P pdb pdn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI3N ref_en pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3P ref_en pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* nbias diode
* The gate joins the drain through a transmission gate that carries no DC current,
* so nbias sits at exactly the diode voltage and can be clamped apart from iref.
XMD iref nbias vss vss sg13_lv_nmos w=4u l=2u $ the unit the comparator tails copy, 10 uA
XMTN iref pdn nbias vss sg13_lv_nmos w=2u l=0.13u $ gate charge only
XMTP iref pdb nbias vdd sg13_lv_pmos w=4u l=0.13u $ gate charge only

* power-down clamps
XMCI iref pdb vss vss sg13_lv_nmos w=1u l=0.13u $ return for the reference while it turns off
XMCN nbias pdb vss vss sg13_lv_nmos w=1u l=0.13u
XMCP pbias pdn vdd vdd sg13_lv_pmos w=4u l=0.13u $ wide, the pbias line is heavily loaded

* pbias branch
* The sink is cascoded so that its unit sees the diode's own Vds. Bare, it sat at pbias
* and ran 6 to 18% above 10 uA through channel-length modulation (schematic operating
* point, slow_cold to fast_hot). Cascoded it is 1 to 6.5% above.
XMS sink nbias vss vss sg13_lv_nmos w=4u l=2u $ one unit, 10 uA
XMSC pbias cascode sink vss sg13_lv_nmos w=16u l=0.5u $ wide to save headroom at slow_cold
XMPA pdiode pbias vdd vdd sg13_lv_pmos w=1u l=8u m=520 $ ramp unit times 520, so code 8 gets 50/520
XMPB pbias pbias pdiode vdd sg13_lv_pmos w=4u l=2u m=520 $ self-cascode top, as in the ramp array

* cascode bias
* A quarter scale copy of the sink and its cascode, stacked as diodes, puts the cascode
* gate one Vgs above nbias. The feed need not be accurate because both Vgs move together.
XMKF cascode pdb vdd vdd sg13_lv_pmos w=0.5u l=4u $ 2 to 4.5 uA over the corners
XMKT cascode cascode stack vss sg13_lv_nmos w=4u l=0.5u
XMKB stack stack vss vss sg13_lv_nmos w=1u l=2u
XMKC cascode pdb vss vss sg13_lv_nmos w=0.5u l=0.13u

* wake boost
* pbias carries the gates of 577 long-channel units, which the 10 uA branch alone slews
* for over a microsecond after the clamp lets go. Two more units pull on it until the
* timing node below has discharged, 300 to 380 ns after pd falls. Four units overshoot
* at fast_hot and one is too few at slow_cold (schematic wake transients).
XMBU pbias nbias boostn vss sg13_lv_nmos w=4u l=2u m=2 $ 20 uA boost
XMBS boostn boost vss vss sg13_lv_nmos w=4u l=0.13u m=2

* boost one-shot
* The timing node is precharged in power-down and discharged by a quarter-unit copy of nbias,
* so the pulse tracks the bias current rather than the corner.
XMTC timing pdn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMTD timing nbias vss vss sg13_lv_nmos w=1u l=2u $ about 2.5 uA
XCT timing vss cap_cmim w=25u l=25u $ about 0.95 pF
XMTIN timingn timing vss vss sg13_lv_nmos w=0.3u l=1u $ long to limit crowbar on the slow edge
XMTIP timingn timing vdd vdd sg13_lv_pmos w=0.6u l=1u
XMNA boost pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB boost timingn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNC norm pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMND boost timingn norm vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
XCWN nbias vss cparasitic c=30f
XCWP pbias vss cparasitic c=40f

.ends bias
