* agave-ramp hold droop of the auto-zero T-switches
.include spice/bias.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower
.option klu

.param tck=31.25n edge=100p
.param v0=0.7 below=1.5m above=1m thold={2*tck} taz={40*tck} tstep={42*tck} tramp={160*tck}
.param tback={tstep+thold} tend={tback+tramp-tck}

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
* bottom plate 0.7 V down for thold, then a slow ramp through the trip point
* The ramp starts 1.5 mV below v0, below every trip point seen at fast_hot, and rises 15.6 uV
* a cycle. Each transient stops a cycle after the trip, and never reaches the ramp's last corner,
* where it stopped on a too-small step at fast_hot.
Vins vins 0 PWL(0 {v0} {tstep} {v0} {tstep+1n} 0 {tback} 0 {tback+1n} {v0-below} {tback+tramp} {v0+above})
Rins vins vin 1k

* controls
Vclk clks 0 PULSE(0 {vdd} 0 {edge} {edge} {tck/2-edge} {tck})
Rclk clks clk 100
Vpd pds 0 PWL(0 {vdd} {2*tck} {vdd} {2*tck+edge} 0)
Rpd pds pd 100
Vsmp smps 0 PWL(0 0 {16*tck} 0 {16*tck+edge} {vdd})
Rsmp smps smp 100
Vaz azs 0 PWL(0 0 {2*tck} 0 {2*tck+edge} {vdd} {taz} {vdd} {taz+edge} 0)
Raz azs az 100
Ven ens 0 PWL(0 0 {taz+2*tck} 0 {taz+2*tck+edge} {vdd})
Ren ens en 100
.csparam tend={tend} taz={taz} tfrom={tback+tck} tck={tck} tclip={tback+8*tck} half={vdd/2} tazpt={tstep-5n} tlow={tstep+4u}

.control
save v(bp) v(cmp)
stop when time > $&tfrom
tran 2n $&tend
delete all
stop when v(cmp) > $&half
resume
delete all
let later = time[length(time)-1] + tck
stop when time > $&later
resume
meas tran sampled find v(bp) at=$&taz
meas tran tripped when v(cmp)=$&half rise=1 from=$&tfrom
let tdec = tripped - 0.5n
meas tran trip find v(bp) at=$&tdec
let short = trip - sampled
let clip_short = tripped lt tclip

* the same after 8 us held low
alterparam thold=8u
reset
save v(bp) v(cmp) v(xdut.ins) v(xdut.az_b) v(xdut.xfront.xsws.mid)
delete all
stop when time > $&tfrom
tran 2n $&tend
delete all
stop when v(cmp) > $&half
resume
delete all
let later = time[length(time)-1] + tck
stop when time > $&later
resume

* plate-side T-switch device at the auto-zero point and with the bottom plate low
* Its source is whichever of the plate and the clamped middle node is higher.
let vtop = v(xdut.ins)
let vmid = v(xdut.xfront.xsws.mid)
let vsg = (vtop + vmid + abs(vtop - vmid))/2 - v(xdut.az_b)
meas tran clamp_vsg_az_v find vsg at=$&tazpt
meas tran clamp_vsg_low_v find vsg at=$&tlow
meas tran clamp_mid_low_v find v(xdut.xfront.xsws.mid) at=$&tlow
meas tran sampled find v(bp) at=$&taz
meas tran tripped when v(cmp)=$&half rise=1 from=$&tfrom
let tdec = tripped - 0.5n
meas tran trip find v(bp) at=$&tdec
let shift_mv = (trip - sampled - tran1.short)*1000

* A trip in the ramp's first cycles means the trip point lay below the ramp, so no figure is printed.
let clipped = tran1.clip_short + (tripped lt tclip)
if clipped > 0
  echo "trip point below the ramp start, shift not measured"
else
  print shift_mv
end
.endc
.end
