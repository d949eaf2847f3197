sampler block: leakage from the ramp through the off input gate, plate leakage and load against level
.include spice/sampler.spice

vsup vdd 0 {vdd}

* off input gate while the ramp runs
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
XCS bp top cap_cmim w=36.5u l=36.5u $ Cs, 2 pF
vtop topsrc 0 0.85
rtop topsrc top 10k
XCP bp 0 cparasitic c=0.3p
XCW bp 0 cparasitic c=20f

* plate held at one level, ramp phase
* ramp and bp sit at the same level, so the ramp gate's channel carries nothing and the
* ammeters read what the sampler itself puts into the two nodes.
vlevel level 0 dc 0 ac 1
vlow inlow 0 0
vhigh inhigh 0 0.768
von on 0 {vdd}
vramplow level ramplow 0
vplatelow level platelow 0
Xlow vdd 0 inlow ramplow 0 on platelow sampler
vramphigh level ramphigh 0
vplatehigh level platehigh 0
Xhigh vdd 0 inhigh ramphigh 0 on platehigh sampler

.control
set num_threads=1
let plate_c = vector(18)
let index = 0
save v(bp) v(vin) v(xsampler.mid) @n.xsampler.xmibp.nsg13_lv_pmos[ids] @n.xsampler.xmibn.nsg13_lv_nmos[ids]
save i(vramplow) i(vplatelow) i(vramphigh) i(vplatehigh)
tran 2n 8.6u

* The gate's bp terminal is inside the cell, so the current is summed from the channel
* currents of its two devices (PMOS ids counts source to drain, NMOS drain to source).
* Their junctions to the wells are left out.
* The average is the figure that moves the code, because the charge that the leak moves over
* the ramp is what shifts the crossing.
let leak = @n.xsampler.xmibp.nsg13_lv_pmos[ids] - @n.xsampler.xmibn.nsg13_lv_nmos[ids]
let leak_abs = abs(leak)
meas tran leak_avg avg leak_abs from=0.8u to=8.6u
meas tran leak_max max leak_abs from=0.8u to=8.6u
meas tran leak_start find leak at=0.85u
meas tran vmid avg v(xsampler.mid) from=0.8u to=8.6u
let leak_avg_na = 1e9*leak_avg
let leak_max_na = 1e9*leak_max
let leak_start_na = 1e9*leak_start
print leak_avg_na
print leak_max_na
print leak_start_na
print vmid

* plate leakage, 0 to 0.85 V in 10 mV steps, vin at 0 V and at 0.768 V
dc vlevel 0 0.85 0.01
let inject_low = -(i(vramplow) + i(vplatelow))
let inject_high = -(i(vramphigh) + i(vplatehigh))
let plate_leak_max_na = 1e9*max(vecmax(abs(inject_low)), vecmax(abs(inject_high)))
let average_low = mean(inject_low)
let average_high = mean(inject_high)
let plate_leak_avg_na = 1e9*(abs(average_low) >= abs(average_high) ? average_low : average_high)
print plate_leak_max_na
print plate_leak_avg_na

* plate load, 0 to 0.85 V in 50 mV steps, vin at 0 V
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85
  alter vlevel dc = $level
  ac lin 1 100k 100k
  let plate_c[index] = 1e15*imag(i(vramplow) + i(vplatelow))/(2*pi*100e3)
  let index = index + 1
end
let plate_c_100mv_ff = plate_c[2]
let plate_c_800mv_ff = plate_c[16]
let plate_c_change_ff = plate_c[16] - plate_c[2]
let plate_c_spread_ff = vecmax(plate_c) - vecmin(plate_c)
print plate_c_100mv_ff
print plate_c_800mv_ff
print plate_c_change_ff
print plate_c_spread_ff
.endc
.end
