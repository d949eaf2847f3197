* agave-ramp resistively loaded preamplifier
* outp is the drain of the inn device, so the gain from inp to outp is positive.
.subckt preamp vdd vss inp inn outp outn nbias wpair=14u lpair=0.6u rl=2500u tails=2

* input pair
XMinp outn inp tail vss sg13_lv_nmos w={wpair} l={lpair} ng=4 $ near IC of 1 for the most gm per uA
XMinn outp inn tail vss sg13_lv_nmos w={wpair} l={lpair} ng=4

* tail
XMtail tail nbias vss vss sg13_lv_nmos w=4u l=2u m={tails} $ copies of the bias diode, 10 uA each

* loads
XRp vdd outp vss rsil w=0.5u l={rl} $ minimum width keeps the load capacitance and pole low
XRn vdd outn vss rsil w=0.5u l={rl}
.ends preamp
