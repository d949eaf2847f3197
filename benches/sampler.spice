sampler block: settling from 0 V onto the loaded bottom plate, gate conductance
.include spice/sampler.spice

vsup vdd 0 {vdd}

* settling run
* bp is first held at 0 V through the ramp gate, then vin is sampled for 24 cycles (750 ns).
vsource source 0 0.576
rsource source vin 1k
vramp rampsrc 0 0
rramp rampsrc ramp 100
vsmp smpsrc 0 pulse(0 {vdd} 110n 100p 100p 750n 2u)
rsmp smpsrc smp 1k
vrsel rselsrc 0 pulse({vdd} 0 100n 100p 100p 2u 4u)
rrsel rselsrc rsel 1k
Xsampler vdd 0 vin ramp smp rsel bp sampler

* next stage
XCS bp top cap_cmim w=36.5u l=36.5u $ Cs, 2 pF
vtop topsrc 0 0.85
rtop topsrc top 10k
XCP bp 0 cparasitic c=0.3p
XCW bp 0 cparasitic c=20f

* conductance, input gate on
vlevel level 0 0
vstep step level 1m
Xinput vdd 0 level level on 0 step sampler
von on 0 {vdd}

* conductance, ramp gate on
vstepr stepr level 1m
Xrampgate vdd 0 level level 0 on stepr sampler

.control
set num_threads=1

tran 0.2n 860n
meas tran vbp find v(bp) at=859n
meas tran vpin find v(vin) at=859n
let settle_error_mv = 1e3*(vbp - vpin)
print settle_error_mv

dc vlevel 0 0.85 0.005
let g_input = -1e6*i(vstep)/1m
let g_ramp = -1e6*i(vstepr)/1m
let g_min_us = vecmin(g_input)
let g_min_ramp_us = vecmin(g_ramp)
print g_min_us
print g_min_ramp_us
.endc
.end
