* bias: nbias, pbias and pcas lines with power-down and wake boost

.subckt bias vdd vss iref pd nbias pbias pcas ref_en

* pd buffering
XMI1N pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI1P pdn pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI2N pdb pdn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI2P pdb pdn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMI3N ref_en pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMI3P ref_en pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* nbias diode
* The gate joins the drain through a transmission gate that carries no DC current,
* so nbias sits at exactly the diode voltage and can be clamped on its own.
* A copy of the pbias sink's cascode sits above the diode, itself diode connected. iref is
* then one cascode Vgs above nbias, and the sink's cascode, gated from iref, holds the
* sink's drain at nbias, so the sink copies the diode at the same Vds.
XMR iref iref diode vss sg13_lv_nmos w=32u l=1u $ matches XMSC at the same current
XMD diode nbias vss vss sg13_lv_nmos w=4u l=2u $ the unit the comparator tails copy, 10 uA
XMTN diode pdn nbias vss sg13_lv_nmos w=2u l=0.13u $ gate charge only
XMTP diode pdb nbias vdd sg13_lv_pmos w=4u l=0.13u $ gate charge only

* power-down clamps
XMCI iref pdb vss vss sg13_lv_nmos w=1u l=0.13u $ return for the reference while it turns off
XMCD diode pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ otherwise floats between two off devices
XMCN nbias pdb vss vss sg13_lv_nmos w=1u l=0.13u
XMCP pbias pdn vdd vdd sg13_lv_pmos w=4u l=0.13u $ wide, the pbias line is heavily loaded

* pbias branch
XMS sink nbias vss vss sg13_lv_nmos w=4u l=2u $ one unit, 10 uA
XMSC pbias iref sink vss sg13_lv_nmos w=32u l=1u $ low Vgs, iref stays 0.32 V below vdd at slow_cold
XMPA pdiode pbias vdd vdd sg13_lv_pmos w=1u l=8u m=472 $ ramp unit times 472: 47 units at code 7 make 96 mV/us at typical with the ramp loaded
XMPB pbias pbias pdiode vdd sg13_lv_pmos w=4u l=2u m=472 $ self-cascode top, as in the ramp array

* ramp cascode gate
* A copy of the ramp's cascodes, near their current density, hangs from vdd under a resistor, so
* the ramp's cascodes hold every unit's drain one resistor drop below vdd. That is about 0.15 V at
* slow_cold, which leaves the cascodes 0.08 V (4 UT) at 1.08 V with the ramp at 0.85 V. A larger
* drop puts them in triode near the top of the ramp, where the units' drains join the ramp node
* again. The drop grows to about 0.19 V at 105 C with the sink's current, which the units need
* there. rppd, because its sheet resistance hardly moves with temperature.
XMQS qsink nbias vss vss sg13_lv_nmos w=1u l=2u $ 1.9 to 2.7 uA over the corners
XMQE pcas pdn qsink vss sg13_lv_nmos w=0.5u l=0.13u $ off in power-down, where the sink alone leaked 16 nA at fast_hot
XMQC pcas pcas qsource vdd sg13_lv_pmos w=0.25u l=1u m=100 $ ramp cascode times 100
XRQ vdd qsource vss rppd w=0.5u l=150u $ 78 kOhm
XMCQ pcas pdn vdd vdd sg13_lv_pmos w=1u l=0.13u $ power-down clamp

* wake boost
* pbias carries the gates of about 530 long-channel units, which the 10 uA branch alone
* slews for over a microsecond after the clamp lets go. Two more units pull on it until the
* timing node below has discharged, 275 ns (fast_hot), 339 ns (typical) and 407 ns
* (slow_cold) after pd falls (bench bias_wake, schematic). With one unit the ramp current
* was still 0.1% low at ramp start at slow_cold.
XMBU pbias nbias boostn vss sg13_lv_nmos w=4u l=2u m=2 $ 20 uA boost
XMBS boostn boost vss vss sg13_lv_nmos w=4u l=0.13u m=2

* boost one-shot
* The timing node is precharged in power-down and discharged by a quarter-unit copy of nbias,
* so the pulse tracks the bias current. Its capacitor is PMOS gate, like the pbias load it
* has to charge. A MIM capacitor followed the passive corner instead, and an NMOS gate drew
* 0.3 uA through its oxide in power-down at fast_hot (PMOS, 31 nA).
* The pulse ends when the timing node is one PMOS Vsg below vdd, so it lasts longer where the
* pbias diode's Vsg is larger and pbias has further to go. With an inverter's threshold near
* half of vdd it ran longest at 1.32 V, and the ramp current at ramp start read +0.09% at
* fast_hot and -0.11% at ss, 105 C, 1.08 V.
XMTC timing pdn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMTD timing nbias vss vss sg13_lv_nmos w=1u l=2u $ about 2.5 uA
XCT timing vss timing timing sg13_lv_pmos w=11u l=6.8u $ 75 um2 of gate
XMTIP timingn timing vdd vdd sg13_lv_pmos w=0.7u l=1u $ narrow, so it trips a few UT above its threshold
XMTIN tload nbias vss vss sg13_lv_nmos w=1u l=2u $ about 2.5 uA load
XMTIS timingn boost tload vss sg13_lv_nmos w=0.5u l=0.13u $ drops the load once the boost ends, so the trip latches and draws nothing after
XMTIR timingn pdb vss vss sg13_lv_nmos w=0.5u l=0.13u $ holds timingn low in power-down
XMNA boost pdb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB boost timingn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNC norm pdb vdd vdd sg13_lv_pmos w=2u l=0.13u
XMND boost timingn norm vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
XCWN nbias vss cparasitic c=30f
XCWP pbias vss cparasitic c=40f
XCWQ pcas vss cparasitic c=30f

.ends bias
