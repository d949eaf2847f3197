* sampler: input and ramp transmission gates onto the bottom plate

.subckt sampler vdd vss vin ramp smp rsel bp

* Below about 0.5 V the NMOS carry the gates and above it the PMOS. Wide PMOS are split into
* 1 um fingers, because a single wide finger conducts about five times less at slow_cold.

* ramp gate drive
XMR1N rseln rsel vss vss sg13_lv_nmos w=0.5u l=0.13u
XMR1P rseln rsel vdd vdd sg13_lv_pmos w=1u l=0.13u
XMR2N rselb rseln vss vss sg13_lv_nmos w=1u l=0.13u
XMR2P rselb rseln vdd vdd sg13_lv_pmos w=2u l=0.13u

* input gate drive, make before break
* The input gate is on unless smp is low and the ramp gate's NMOS gate is already high, so
* when smp falls the plate is handed to the ramp node before the input lets go, and its charge
* lands on the 10 pF ramp node rather than on a floating plate. With rsel low the input
* gate conducts whatever smp is, so the plate is driven at every moment.
XMS1N smpn smp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMS1P smpn smp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMK1N smpb smpn stack vss sg13_lv_nmos w=1u l=0.13u
XMK2N stack rselb vss vss sg13_lv_nmos w=1u l=0.13u
XMK1P smpb smpn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMK2P smpb rselb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMS2N inoff smpb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the 64 PMOS fingers
XMS2P inoff smpb vdd vdd sg13_lv_pmos w=2u l=0.13u

* input gate, vin side
* Only the bp side leaks into the plate, so the vin side is made wide and the bp side as narrow
* as the gate's conductance at slow_cold allows.
XMIAN vin smpb mid vss sg13_lv_nmos w=4u l=0.13u
XMIAP vin inoff mid vdd sg13_lv_pmos w=48u l=1u ng=48

* input gate, bp side
* While the ramp runs, the NMOS leaks into the plate below threshold near 0 V, and the PMOS
* through its drain junctions at every level. Short NMOS leak least at fast_hot. The PMOS are
* kept long, because shorter ones conduct more at fast_hot, and a faster plate edge at the
* start of sampling pushes the top plate further above vdd.
XMIBN mid smpb bp vss sg13_lv_nmos w=1.45u l=0.13u
XMIBP mid inoff bp vdd sg13_lv_pmos w=16u l=1u ng=16

* middle node hold
* While the input gate is off, mid is tied to a weak divider of four long diodes, which sits
* near 0.37 V. The bp-side NMOS is then reverse biased once the plate passes a few tens of mV
* and the PMOS stays off, so the leakage of the vin side is drawn from the divider, not from bp.
XMH1 half1 half1 vdd vdd sg13_lv_pmos w=0.15u l=4u
XMH2 half half half1 vdd sg13_lv_pmos w=0.15u l=4u
XMH3 half half half3 vss sg13_lv_nmos w=0.15u l=4u
XMH4 half3 half3 vss vss sg13_lv_nmos w=0.15u l=4u
XMHN half inoff mid vss sg13_lv_nmos w=0.5u l=0.13u
XMHP half smpb mid vdd sg13_lv_pmos w=0.5u l=0.13u

* ramp gate
* The ramp charges the gate's channels as it passes their thresholds, so each device has about
* 1 um2 of gate or less. The NMOS also tunnels from its gate into the plate, about 5 nA per um2
* at fast_hot near 0 V, so it is short.
XMGN ramp rselb bp vss sg13_lv_nmos w=1u l=0.3u $ 85 uS or more with the PMOS, 0 to 0.85 V at slow_cold
XMGP ramp rseln bp vdd sg13_lv_pmos w=5u l=0.25u ng=5

* wire loads
XCWM mid vss cparasitic c=10f
XCWB bp vss cparasitic c=20f

.ends sampler
