* reference: testbench stand-in for the 10 uA reference current

.subckt reference vdd vss iref ref_en

* ref_en inverter
XMIN enn ref_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIP enn ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* ideal feed
* While ref_en is low the shunt switch returns the feed to vss locally, so the ideal
* source circulates its 10 uA through vss alone and nothing is drawn from vdd.
IFEED feed vss dc 10u
XMFS dg ref_en feed vss sg13_lv_nmos w=2u l=0.13u
XMFH feed enn vss vss sg13_lv_nmos w=2u l=0.13u

* PMOS mirror
XMRD dg dg vdd vdd sg13_lv_pmos w=16u l=2u
XMRO iref dg vdd vdd sg13_lv_pmos w=16u l=2u
XMRU dg ref_en vdd vdd sg13_lv_pmos w=1u l=0.13u

XCR iref vss cap_cmim w=25.8u l=25.8u $ 1 pF on the pin

.ends reference
