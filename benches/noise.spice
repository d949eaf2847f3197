* agave-ramp comparator input noise, an estimate from .noise plus sampled kT/C
* ngspice has no periodic noise analysis, so the preamplifier chain is analysed at its auto-zero point
* with the T-switches open. Two 1 GOhm noiseless resistors hold that point at DC only, far below the
* 10 kHz lower limit, which stands for the auto-zero's own suppression of slower noise over a conversion.
.include spice/bias.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice

* supply and reference
Vdd vdd 0 {vdd}
Xref vdd 0 iref ref_en reference
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Vpd pd 0 0

* ramp through the sampler onto the bottom plate, at mid scale
Vramp ramp 0 0.384 ac 1
Xsmp vdd 0 vin ramp smp rsel bp sampler
Vvin vin 0 0.384
Vsmp smp 0 0
Vrsel rsel 0 {vdd}

* comparator held between strobes
Xdut vdd 0 bp nbias pd az en clk cmp comparator
Vaz az 0 0
Ven en 0 0
Vclk clk 0 {vdd}
XCl cmp 0 cparasitic c=5f
Rfs xdut.o1n xdut.ins 1g noisy=0
Rfd xdut.o1p xdut.ind 1g noisy=0
Iins 0 xdut.ins dc 0 ac 0

* lone rsil, to show that the kit's resistor is not silent
XRchk rchk 0 0 rsil w=0.5u l=1250u
Ichk 0 rchk dc 0 ac 1

* temperature, read back after the operating point
Btemp celsius 0 v=temper
Rtemp celsius 0 1meg

.control
op
let kelvin = v(celsius) + 273.15

* gain and attenuation at 1 MHz
ac dec 10 100k 10meg
let out = v(xdut.o3p) - v(xdut.o3n)
let gain = mag(out)
let att = mag(v(xdut.ins))
meas ac gain_mid find gain at=1meg
meas ac att_mid find att at=1meg
meas ac rchk_ohm find vm(rchk) at=1meg

* total capacitance on the top plate, from a current into it
alter vramp ac=0
alter iins ac=1
ac lin 1 100k 100k
let ctop = 1/(2*pi*100e3*mag(v(xdut.ins)))
let ctop_f = mean(ctop)
alter iins ac=0
alter vramp ac=1

* chain noise referred to the ramp node
noise v(xdut.o3p,xdut.o3n) vramp dec 20 10k 10g
let chain_uv = onoise_total/ac1.gain_mid*1e6

* sampled kT/C of Cs and Cd, each referred through the divider (Cs + Cp)/Cs
let ktc_uv = sqrt(2*1.380649e-23*op1.kelvin/(ac2.ctop_f*ac1.att_mid*ac1.att_mid))*1e6
let noise_uv = sqrt(chain_uv^2 + ktc_uv^2)
print chain_uv ktc_uv noise_uv

* rsil check
noise v(rchk) ichk lin 11 1meg 1.1meg
let rsil_noise_ratio = onoise_total/sqrt(4*1.380649e-23*op1.kelvin*ac1.rchk_ohm*100e3)
print rsil_noise_ratio
.endc
.end
