* sampler: input and ramp transmission gates onto the bottom plate

.subckt sampler vdd vss vin ramp smp rsel bp

* Below about 0.5 V the NMOS carries the gates and above it the PMOS. Short NMOS leak
* least at fast_hot (about 3 nA/um at L = 0.13 um, 20 nA/um at L = 0.5 um, schematic)
* and long PMOS conduct lowest at slow_cold, so the two differ in length. Wide PMOS are
* split into 1 um fingers because a single wide finger conducts about 5 times less there.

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
XMS2N inoff smpb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the 48 PMOS fingers, about 0.5 pF
XMS2P inoff smpb vdd vdd sg13_lv_pmos w=2u l=0.13u

* input gate, vin side
XMIAN vin smpb mid vss sg13_lv_nmos w=2u l=0.13u
XMIAP vin inoff mid vdd sg13_lv_pmos w=24u l=1u ng=24 $ long, 1 um fingers, for a low threshold at slow_cold

* input gate, bp side
XMIBN mid smpb bp vss sg13_lv_nmos w=2u l=0.13u $ sets the off leakage near bp = 0
XMIBP mid inoff bp vdd sg13_lv_pmos w=24u l=1u ng=24

* middle node hold
* While the input gate is off, mid is tied to a weak divider of four long diodes, which sits
* at 0.37 to 0.52 V (bench sampler_leak, fast_hot to slow_cold, schematic). The bp-side NMOS
* is then reverse biased once the ramp passes a few tens of mV and the PMOS stays off, so the
* leakage of the vin-side gate is drawn from the divider, not from bp.
XMH1 half1 half1 vdd vdd sg13_lv_pmos w=0.15u l=4u
XMH2 half half half1 vdd sg13_lv_pmos w=0.15u l=4u
XMH3 half half half3 vss sg13_lv_nmos w=0.15u l=4u
XMH4 half3 half3 vss vss sg13_lv_nmos w=0.15u l=4u
XMHN half inoff mid vss sg13_lv_nmos w=0.5u l=0.13u
XMHP half smpb mid vdd sg13_lv_pmos w=0.5u l=0.13u

* ramp gate
* The ramp charges the gate's channels as it passes their thresholds, so each device is kept to
* about 1 um2 of gate. With 8 um2 of PMOS the ramp slowed by about 1% between 0.35 and 0.65 V,
* 0.5 to 0.9 LSB of INL (bench model). Long NMOS and short PMOS reach furthest into the middle.
XMGN ramp rselb bp vss sg13_lv_nmos w=1u l=1u $ 84 uS or more with the PMOS, 0 to 0.85 V at slow_cold (DC sweep)
XMGP ramp rseln bp vdd sg13_lv_pmos w=4u l=0.25u ng=4

* wire loads
XCWM mid vss cparasitic c=10f
XCWB bp vss cparasitic c=20f

.ends sampler
