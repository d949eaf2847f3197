* agave-ramp auto-zero loop step response on the whole comparator
* With az high the T-switches close the first preamplifier's unity feedback. A 10 mV step on the
* bottom plate kicks the top plate through Cs, and the loop pulls it back to the auto-zero point.
* The undershoot past that point is the closed loop's overshoot, and shows its margin.
.include spice/bias.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower
.option klu

.param tstep=300n edge=1n vstep=10m vstart=0.384

* supply and reference
Vdd vdd 0 {vdd}
Xref vdd 0 iref ref_en reference
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Vpd pd 0 0

* input through a real source impedance, sampled onto the bottom plate
Vins vins 0 PWL(0 {vstart} {tstep} {vstart} {tstep+edge} {vstart+vstep})
Rins vins vin 1k
Xsmp vdd 0 vin ramp smp rsel bp sampler
Vramp ramp 0 0
Vsmp smp 0 {vdd}
Vrsel rsel 0 0

* comparator in auto-zero, latch idle
Xdut vdd 0 bp nbias pd az en clk cmp comparator
Vaz az 0 {vdd}
Ven en 0 0
Vclk clk 0 {vdd}
XCl cmp 0 cparasitic c=5f
.csparam tstep={tstep} tlate={tstep+20n}

.control
save v(xdut.ins) v(xdut.ind) v(bp)
tran 0.2n 1.5u
let diff = v(xdut.ins) - v(xdut.ind)
meas tran before find diff at=$&tstep
meas tran final find diff at=1.5u
meas tran peak max diff from=$&tstep to=1.5u
meas tran low min diff from=$&tlate to=1.5u
let kick_mv = (peak - before)*1000
let overshoot_pct = 100*(final - low)/(peak - final)
let error = abs(diff - final) - 0.05m
meas tran settled when error=0 cross=last
let settle_ns = (settled - $&tstep)*1e9
print kick_mv overshoot_pct settle_ns
.endc
.end
