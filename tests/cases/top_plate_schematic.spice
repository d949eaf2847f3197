* schematic
.subckt tswitch vdd vss fb plate sw_b clamp_b
XMa fb sw_b mid vdd sg13_lv_pmos w=0.5u l=1u
XMb mid sw_b plate vdd sg13_lv_pmos w=0.7u l=1.2u
XMc mid clamp_b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tswitch
.subckt comparator vdd vss bp nbias pd az en clk cmp
Xfront vdd vss bp ins ind o1n o1p az_b azd_b frontend
Xpre1 vdd vss ins ind o1p o1n nbias preamp wpair=56u lpair=0.3u rl=1250u tails=4
.ends comparator
