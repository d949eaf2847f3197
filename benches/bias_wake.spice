bias wake: boost length and ramp current at ramp start after power-down
.include spice/bias.spice
.include spice/ramp.spice
.include spice/comparator.spice
.include benches/reference.spice

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower.
* The operating point at ss, -40 C and 1.32 V found no solution, not even a transient one, until
* 1 TOhm was put from every node to ground (make crossings).
.option klu rshunt=1e12

vsup vdd 0 {vdd}

* pd falls at 200 ns, the ramp is held at 0.4 V at trim code 8
vpd pds 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rpd pds pd 1k
vrst rsts 0 0
rrst rsts rrst 1k
vhigh high 0 {vdd}
rhigh high highb 1k
rlow 0 lowb 1k
vaz azs 0 {vdd}
raz azs az 1k
ven ens 0 0
ren ens en 1k
vclk clks 0 0
rclk clks clk 1k
vbp bps 0 0.4
rbp bps bp 1k

Xref vdd 0 iref ref_en reference
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Xramp vdd 0 pbias pcas rrst lowb lowb lowb highb out ramp
vout out 0 0.4
* the comparator's tails load nbias as in the converter
Xcomparator vdd 0 bp nbias pd az en clk cmp comparator

.control
set num_threads=1
save v(pd) v(xbias.boost) i(vout) v(vdd)
tran 2n 5u
let half = v(vdd)[0]/2
meas tran released when v(pd)=$&half fall=1
meas tran ended when v(xbias.boost)=$&half fall=1
meas tran istart find i(vout) at=1.575u
meas tran isettled find i(vout) at=5u
let boost_ns = 1e9*(ended - released)
let wake_current_error_pct = 100*(istart/isettled - 1)
print boost_ns wake_current_error_pct
.endc
.end
