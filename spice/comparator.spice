* agave-ramp auto-zeroed comparator
.include preamp.spice
.include latch.spice

* Cs and Cd
.subckt storage vdd vss bp ins ind
XCs ins bp cap_cmim w=36.5u l=36.5u $ 2 pF halves the plate's drift from gate current in hold, and sets kT/C and the auto-zero loop's dominant pole
XCd ind vss cap_cmim w=36.5u l=36.5u $ matched dummy on the other input
.ends storage

* auto-zero T-switch
* PMOS only, because an NMOS switch would have under 0.3 V of drive at the auto-zero point at slow_cold
* (about 0.79 V), and the held plates dip below ground at full scale where that point is lowest (ss, 105 C,
* 1.08 V, wcs, about 0.6 V). The clamp holds the middle node at vss, so the plate-side device has the plate as
* its source and sits at Vsg = Vplate - vdd, about -0.3 to -0.4 V at the auto-zero point and about -1 V
* with the bottom plate low.
* The first stage has no gain for the plates' common level, so after the sampling step kicks both
* plates up that level settles through the switches alone. It must settle within auto-zero, or the
* current it still draws through Cs leaves the bottom plate short of the input.
.subckt tswitch vdd vss fb plate sw_b clamp_b
XMa fb sw_b mid vdd sg13_lv_pmos w=1u l=0.2u $ as XMb: in series with it, half of the switch's resistance
XMb mid sw_b plate vdd sg13_lv_pmos w=1u l=0.2u $ short for conductance, narrow because leakage into the held plate grows with W
XMc mid clamp_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ small: in hold it carries only the off series devices' leakage
.ends tswitch

* Cs, Cd and their T-switches, shared with the auto-zero loop bench
.subckt frontend vdd vss bp ins ind fbs fbd az_b azd_b
Xstore vdd vss bp ins ind storage
Xsws vdd vss fbs ins az_b azd_b tswitch
Xswd vdd vss fbd ind az_b azd_b tswitch
.ends frontend

.subckt comparator vdd vss bp nbias pd az en clk cmp

* offset storage and auto-zero switches
Xfront vdd vss bp ins ind o1n o1p az_b azd_b frontend

* input drivers
XMpd1 pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpd2 pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMen1 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMen2 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMen3 en_i en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMen4 en_i en_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* auto-zero switch drive
* The T-switches are also closed in power-down, so the top plates sit at the preamplifier outputs
* rather than float. Floating plates left the operating point without a solution at slow_cold.
XMaz1 az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u
XMaz2 az_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMaz3 az_b az azp vdd sg13_lv_pmos w=2u l=0.13u
XMaz4 azp pd vdd vdd sg13_lv_pmos w=2u l=0.13u

* clamp delay
* The mid-node clamps close about a nanosecond after the series switches open, so they never pull the held plates.
XMdl1 azm az_b vss vss sg13_lv_nmos w=0.3u l=1u
XMdl2 azm az_b vdd vdd sg13_lv_pmos w=0.3u l=1u
XMdl3 azd_b azm vss vss sg13_lv_nmos w=0.3u l=1u
XMdl4 azd_b azm vdd vdd sg13_lv_pmos w=0.3u l=1u

* preamplifiers
Xpre1 vdd vss ins ind o1p o1n nbias preamp wpair=56u lpair=0.3u rl=1250u tails=4 $ 16.8 um2 a device, weak inversion (IC about 0.1), 17.5 kOhm
Xclamp1 vss o1p o1n swingclamp
Xpre2 vdd vss o1p o1n o2p o2n nbias preamp wpair=56u lpair=0.6u rl=2500u tails=2 $ 33.6 um2 a device, since its offset reaches the input divided only by A1; 35 kOhm
Xpre3 vdd vss o2p o2n o3p o3n nbias preamp wpair=28u lpair=0.3u rl=2500u tails=2

* strobe clock gate
* The NOR with pd is the first gate on clk, so nothing toggles in power-down. The enable latch is transparent while clk is high.
XMck1 nck clk ck1 vdd sg13_lv_pmos w=2u l=0.13u
XMck2 ck1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u
XMck3 nck clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMck4 nck pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMck5 nck_b nck vss vss sg13_lv_nmos w=0.5u l=0.13u
XMck6 nck_b nck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtg1 en_i nck_b lx vss sg13_lv_nmos w=0.5u l=0.13u
XMtg2 en_i nck lx vdd sg13_lv_pmos w=0.5u l=0.13u
XMlx1 lxb lx vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlx2 lxb lx vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlx3 enl lxb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlx4 enl lxb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtg3 enl nck lx vss sg13_lv_nmos w=0.3u l=0.13u
XMtg4 enl nck_b lx vdd sg13_lv_pmos w=0.3u l=0.13u
XMga1 stb_b nck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMga2 stb_b enl vdd vdd sg13_lv_pmos w=1u l=0.13u
XMga3 stb_b nck ga1 vss sg13_lv_nmos w=1u l=0.13u
XMga4 ga1 enl vss vss sg13_lv_nmos w=1u l=0.13u
XMgb1 strobe stb_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives the latch tail and four precharge gates
XMgb2 strobe stb_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* latch
Xlatch vdd vss o3p o3n strobe pd_b cmp latch
.ends comparator
