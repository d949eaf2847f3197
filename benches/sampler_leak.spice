sampler block: leakage from the ramp through the off input gate
.include spice/sampler.spice

vsup vdd 0 {vdd}

* 0.70 V is sampled until the plate moves to the ramp at 500 ns, vin then drops to 0 V and the ramp runs on bp from 0 to 0.75 V at 96 mV/us.
* The ramp source stands in for the ramp block, with 100 Ohm behind it.
vsource source 0 pwl(0 0.7 600n 0.7 610n 0)
rsource source vin 1k
vramp rampsrc 0 pwl(0 0 800n 0 8.6125u 0.75)
rramp rampsrc ramp 100
vsmp smpsrc 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)
rsmp smpsrc smp 1k
vrsel rselsrc 0 pwl(0 0 500n 0 500.1n {vdd})
rrsel rselsrc rsel 1k
Xsampler vdd 0 vin ramp smp rsel bp sampler

* next stage
XCS bp top cap_cmim w=25.8u l=25.8u $ Cs, 1 pF
vtop topsrc 0 0.85
rtop topsrc top 10k
XCP bp 0 cparasitic c=0.3p
XCW bp 0 cparasitic c=20f

.control
set num_threads=1
save v(bp) v(vin) v(xsampler.mid) @n.xsampler.xmibp.nsg13_lv_pmos[ids] @n.xsampler.xmibn.nsg13_lv_nmos[ids]
tran 2n 8.6u

* The gate's bp terminal is inside the cell, so the current is summed from the channel
* currents of its two devices (PMOS ids counts source to drain, NMOS drain to source).
* Their junctions to the wells are left out.
let leak = @n.xsampler.xmibp.nsg13_lv_pmos[ids] - @n.xsampler.xmibn.nsg13_lv_nmos[ids]
let leak_abs = abs(leak)
meas tran leak_avg avg leak_abs from=0.8u to=8.6u
meas tran leak_start find leak at=0.85u
meas tran vmid avg v(xsampler.mid) from=0.8u to=8.6u
let leak_na = 1e9*leak_avg
let leak_start_na = 1e9*leak_start
print leak_na
print leak_start_na
print vmid
.endc
.end
