* agave-ramp comparator offset after and before auto-zero
.include spice/bias.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower
.option klu

.param tck=31.25n edge=100p
* The input ramp spans twice the 1.5 mV limit either way, so a sample far outside the limit still
* gives a figure. It steps 0.0625 mV a strobe within the limit and 0.375 mV a strobe beyond it, which
* saves about 40% of the run.
.param v0=0.384 span=3m inner=1.5m taz={4*tck} tstep={6*tck} tfast={4*tck} tslow={48*tck}
.param tend={tstep+2*tfast+tslow+4*tck}
.param rbias=1e15 vcm=0.85

* supply and reference
Vdd vdd 0 {vdd}
Xref vdd 0 iref ref_en reference
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias

* sampler held on, comparator strobed every cycle
Xsmp vdd 0 vin ramp smp rsel bp sampler
Xdut vdd 0 bp nbias pd az en clk cmp comparator
Vramp ramp 0 0
Vrsel rsel 0 0
XCl cmp 0 cparasitic c=5f

* input through a real source impedance
Vins vins 0 PWL(0 {v0} {tstep} {v0} {tstep+1n} {v0-span} {tstep+tfast} {v0-inner} {tstep+tfast+tslow} {v0+inner}
+ {tstep+2*tfast+tslow} {v0+span})
Rins vins vin 1k

* controls
* Awake and auto-zeroed from the operating point, where the T-switches are closed, so the top plates
* start settled and auto-zero only has to open. The SR latch is left undefined there, and the first
* strobes, with the input 3 mV below the trip point, clear it.
Vclk clks 0 PULSE(0 {vdd} 0 {edge} {edge} {tck/2-edge} {tck})
Rclk clks clk 100
Vpd pd 0 0
Vsmp smps 0 {vdd}
Rsmp smps smp 100
Vaz azs 0 PWL(0 {vdd} {taz} {vdd} {taz+edge} 0)
Raz azs az 100
Ven ens 0 PWL(0 0 {taz+2*tck} 0 {taz+2*tck+edge} {vdd})
Ren ens en 100
.csparam tend={tend} taz={taz} tfrom={tstep+tck} half={vdd/2} tck={tck}

* top-plate drive, open in the transient
* With auto-zero off, the offset before auto-zero is read from a DC sweep of the preamplifier
* chain, its inputs driven at the auto-zero level, as the input difference where the latch
* inputs cross. The latch's own offset, divided by the gain ahead of it, is left out.
Vts ts 0 dc {vcm}
Vtd td 0 dc {vcm}
Rts ts xdut.ins {rbias}
Rtd td xdut.ind {rbias}

.control
save v(bp) v(cmp) v(xdut.ins) v(xdut.ind) v(xdut.o3p) v(xdut.o3n)
stop when time > $&tfrom
tran 2n $&tend
delete all
stop when v(cmp) > $&half
resume
delete all
let later = time[length(time)-1] + tck
stop when time > $&later
resume
delete all
meas tran sampled find v(bp) at=$&taz
meas tran vaz find v(xdut.ind) at=$&taz
meas tran tripped when v(cmp)=$&half rise=1 from=$&tfrom
let tdec = tripped - 0.5n
meas tran trip find v(bp) at=$&tdec
let offset_az_mv = (trip - sampled)*1000
print offset_az_mv

* auto-zero off: top plates driven at the auto-zero level
alterparam rbias=1k
alterparam vcm=$&vaz
reset
let lower = vaz - 10m
let upper = vaz + 10m
dc vts $&lower $&upper 20u
let chain = v(xdut.o3p) - v(xdut.o3n)
meas dc rawtrip when chain=0 cross=1
let offset_raw_mv = (rawtrip - tran1.vaz)*1000
print offset_raw_mv
.endc
.end
