* agave-ramp auto-zero loop gain of the first preamplifier
* The loop is broken between the preamplifier outputs and the T-switches, and measured by voltage and
* current injection (Middlebrook), since the switch and Cs load the preamplifier output at crossover.
.include spice/bias.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice
.param vac=1 iac=0

* supply and reference
Vdd vdd 0 {vdd}
Xref vdd 0 iref ref_en reference
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Vpd pd 0 0

* input sampled through the sampler
Vvin vins 0 0.384
Rvin vins vin 1k
Xsmp vdd 0 vin ramp smp rsel bp sampler
Vsmp smp 0 {vdd}
Vrsel rsel 0 0
Vramp ramp 0 0

* front end with its switches closed, first preamplifier, second as load
Vazb azb 0 0
Xfront vdd 0 bp ins ind fbs fbd azb azb frontend
Xpre1 vdd 0 ins ind o1p o1n nbias preamp wpair=56u lpair=0.3u rl=1250u tails=4
Xclamp1 0 o1p o1n swingclamp
Xpre2 vdd 0 o1p o1n o2p o2n nbias preamp wpair=56u lpair=0.6u rl=2500u tails=2

* differential injection at the break
Vzs fbs o1n dc 0 ac {vac}
Vzd fbd o1p dc 0 ac {-vac}
Izs 0 fbs dc 0 ac {iac}
Izd 0 fbd dc 0 ac {-iac}

.control
ac dec 20 10k 10g
let tv = -v(o1n)/v(fbs)
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10k 10g
let ti = i(vzs)/(1 - i(vzs))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain find loop_mag at=10k
meas ac crossover when loop_mag=1 fall=1
meas ac crossover_deg find loop_deg at=crossover
let phase_margin_deg = 180 + crossover_deg
print phase_margin_deg
.endc
.end
