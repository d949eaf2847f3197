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

* pd falls at 200 ns, the ramps are held at 0.4 V at trim codes 8 and 0
* Each ramp has its own reference and bias, with a comparator's tails on nbias as in the converter.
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

Xref8 vdd 0 iref8 ref_en8 reference
Xbias8 vdd 0 iref8 pd nbias8 pbias8 pcas8 ref_en8 bias
Xramp8 vdd 0 pbias8 pcas8 rrst lowb lowb lowb highb out8 ramp
vout8 out8 0 0.4
Xcomparator8 vdd 0 bp nbias8 pd az en clk cmp8 comparator

Xref0 vdd 0 iref0 ref_en0 reference
Xbias0 vdd 0 iref0 pd nbias0 pbias0 pcas0 ref_en0 bias
Xramp0 vdd 0 pbias0 pcas0 rrst lowb lowb lowb lowb out0 ramp
vout0 out0 0 0.4
Xcomparator0 vdd 0 bp nbias0 pd az en clk cmp0 comparator

.control
set num_threads=1
save v(pd) v(xbias8.boost) i(vout8) i(vout0) v(vdd)
tran 2n 5u
let half = v(vdd)[0]/2
meas tran released when v(pd)=$&half fall=1
meas tran ended when v(xbias8.boost)=$&half fall=1
meas tran istart8 find i(vout8) at=1.575u
meas tran isettled8 find i(vout8) at=5u
meas tran istart0 find i(vout0) at=1.575u
meas tran isettled0 find i(vout0) at=5u
let boost_ns = 1e9*(ended - released)
let wake_current_error_code8_pct = 100*(istart8/isettled8 - 1)
let wake_current_error_code0_pct = 100*(istart0/isettled0 - 1)

* the code whose error is larger, with its sign
let wake_current_error_pct = wake_current_error_code8_pct
if abs(wake_current_error_code0_pct) > abs(wake_current_error_code8_pct)
  let wake_current_error_pct = wake_current_error_code0_pct
end
print boost_ns wake_current_error_code8_pct wake_current_error_code0_pct
print wake_current_error_pct
.endc
.end
