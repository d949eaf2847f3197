* agave-ramp gate and T-switch currents on the held top plates
* The droop deck's sequence up to the end of an 8 us hold, with the comparator's front end and first
* preamplifier built from their subcircuits so that 0 V sources can sit between them.
.include spice/bias.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice

.param tck=31.25n edge=100p
.param v0=0.7 taz={40*tck} tstep={42*tck} thold=8u
.param tend={tstep+thold}

* supply and reference
Vdd vdd 0 {vdd}
Xref vdd 0 iref ref_en reference
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias

* sampler held on, bottom plate 0.7 V down at tstep
Xsmp vdd 0 vin ramp smp rsel bp sampler
Vramp ramp 0 0
Vrsel rsel 0 0
Vins vins 0 PWL(0 {v0} {tstep} {v0} {tstep+1n} 0)
Rins vins vin 1k

* front end, ammeters between the switches, the top plates and the first pair
Xstore vdd 0 bp ps pd_plate storage
Xsws vdd 0 o1n sws az_b azd_b tswitch
Xswd vdd 0 o1p swd az_b azd_b tswitch
Vsws sws ps 0
Vswd swd pd_plate 0
Vgs ps gs 0
Vgd pd_plate gd 0
Xpre1 vdd 0 gs gd o1p o1n nbias preamp wpair=56u lpair=0.3u rl=1250u tails=4
Xclamp1 0 o1p o1n swingclamp
Xpre2 vdd 0 o1p o1n o2p o2n nbias preamp wpair=56u lpair=0.6u rl=2500u tails=2

* controls
* az_b is the comparator's NOR of az and pd, and the clamp follows it by about a nanosecond.
Vpd pds 0 PWL(0 {vdd} {2*tck} {vdd} {2*tck+edge} 0)
Rpd pds pd 100
Vsmp smps 0 PWL(0 0 {16*tck} 0 {16*tck+edge} {vdd})
Rsmp smps smp 100
Vazb az_b 0 PWL(0 0 {taz} 0 {taz+edge} {vdd})
Vazdb azd_b 0 PWL(0 0 {taz+1n} 0 {taz+1n+edge} {vdd})
.csparam tend={tend} tstep={tstep} taz={taz}
.csparam tfrom={tstep+0.5u} tlate={tstep+4u} tazpt={tstep-5n}

.control
save v(ps) v(pd_plate) v(bp) v(az_b) v(xsws.mid) v(xswd.mid) v(o1p) v(o1n) i(vgs) i(vgd) i(vsws) i(vswd)
tran 0.1n $&tend

* currents into each top plate, averaged over the hold
let gate_s = -i(vgs)*1e12
let gate_d = -i(vgd)*1e12
let switch_s = i(vsws)*1e12
let switch_d = i(vswd)*1e12
let net = gate_s + switch_s - gate_d - switch_d
meas tran gate_s_pa avg gate_s from=$&tfrom to=$&tend
meas tran gate_d_pa avg gate_d from=$&tfrom to=$&tend
meas tran switch_s_pa avg switch_s from=$&tfrom to=$&tend
meas tran switch_d_pa avg switch_d from=$&tfrom to=$&tend
meas tran net_pa avg net from=$&tfrom to=$&tend

* differential top-plate drift over the hold
let diff = v(ps) - v(pd_plate)
meas tran diff_start find diff at=$&tfrom
meas tran diff_end find diff at=$&tend
let drift_mv = (diff_end - diff_start)*1000
print drift_mv

* plate-side switch device, auto-zero point and bottom plate low
* Its source is whichever of the plate and the clamped middle node is higher.
let vtop = v(ps)
let vmid = v(xsws.mid)
let vsg_s = (vtop + vmid + abs(vtop - vmid))/2 - v(az_b)
meas tran vsg_az_v find vsg_s at=$&tazpt
meas tran vsg_low_v find vsg_s at=$&tlate
meas tran plate_az_v find v(ps) at=$&tazpt
meas tran plate_low_v find v(ps) at=$&tlate
meas tran mid_low_v find v(xsws.mid) at=$&tlate
meas tran drain_s_low_v find v(o1n) at=$&tlate
meas tran drain_d_low_v find v(o1p) at=$&tlate
.endc
.end
