* schematic
.subckt comparator vdd vss bp nbias pd az en clk cmp
Xfront vdd vss bp ins ind o1n o1p az_b azd_b frontend
Xpre1 vdd vss ins ind o1p o1n nbias preamp wpair=56u lpair=0.3u rl=1250u tails=4
.ends comparator
