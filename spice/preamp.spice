* agave-ramp resistively loaded preamplifier
* outp is the drain of the inn device, so the gain from inp to outp is positive.
.subckt preamp vdd vss inp inn outp outn nbias wpair=14u lpair=0.6u rl=2500u tails=2

* input pair
XMinp outn inp tail vss sg13_lv_nmos w={wpair} l={lpair} ng=4 $ weak inversion for the most gm per uA
XMinn outp inn tail vss sg13_lv_nmos w={wpair} l={lpair} ng=4

* tail
XMtail tail nbias vss vss sg13_lv_nmos w=4u l=2u m={tails} $ copies of the bias diode, 10 uA each

* loads
XRp vdd outp vss rsil w=0.5u l={rl} $ minimum width keeps the load capacitance and pole low
XRn vdd outn vss rsil w=0.5u l={rl}
.ends preamp

* output swing clamp of the first preamplifier
* In hold the bottom plate can sit 0.7 V low for 8 us. Without the clamp the off input device's drain
* rose to vdd and tunnelled 239 pA into its gate (droop_currents bench, fast_hot, schematic). The two
* diodes hold the outputs within a threshold of each other, so the off drain stays near 1.11 V and the
* on drain near 0.73 V. They carry nothing at the auto-zero point.
.subckt swingclamp vss outp outn
XMa outp outp outn vss sg13_lv_nmos w=6u l=0.13u $ 2 um left the off drain 40 mV higher, and wider adds load for little
XMb outn outn outp vss sg13_lv_nmos w=6u l=0.13u
.ends swingclamp
