* agave-ramp power-down supply current after a conversion, fast_hot
* The blocks are placed as in spice/adc.spice.
.include spice/bias.spice
.include spice/ramp.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include spice/control.spice
.include benches/reference.spice

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower
.option klu
.param tck=31.25n edge=100p tstop={110*tck}
.csparam half={vdd/2}

* supply
* Zero-volt ammeters on the blocks' supplies stopped KLU on a too-small step at the first clock edge
* with the extracted comparator, so only the total and the reference pin are measured.
Vdd vdd 0 {vdd}

* bench reference and its pin current
Xref vdd 0 irefs ref_en reference
Vipin irefs iref 0

* input, clock, reset; start falls during the first conversion, so the macro sleeps after it
Vvin vins 0 0.384
Rvin vins vin 1k
Vclk clks 0 PULSE(0 {vdd} {tck/2} {edge} {edge} {tck/2-edge} {tck})
Rclk clks clk 100
Vrst rsts 0 PWL(0 0 {3*tck} 0 {3*tck+edge} {vdd})
Rrst rsts rst_n 100
Vstart starts 0 PWL(0 {vdd} {tstop} {vdd} {tstop+edge} 0)
Rstart starts start 100
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trims3 0 {vdd}
Rtrim3 trims3 trim3 1k

* macro
Xctrl vdd 0 clk rst_n start cmp pd smp az rsel en rrst ready
+ data0 data1 data2 data3 data4 data5 data6 data7 control
Xbias vdd 0 iref pd nbias pbias pcas ref_en bias
Xramp vdd 0 pbias pcas rrst trim0 trim1 trim2 trim3 ramp ramp
Xsampler vdd 0 vin ramp smp rsel bp sampler
Xcomparator vdd 0 bp nbias pd az en clk cmp comparator
XCwpd pd 0 cparasitic c=15f
XCwclk clk 0 cparasitic c=20f
XCwready ready 0 cparasitic c=10f

* bias lines in power-down
.nodeset v(pbias)={vdd} v(nbias)=0 v(iref)=0 v(ref_en)=0

.control
save v(pd) v(iref) i(vdd) i(vipin)
tran 2n 13u
meas tran slept when v(pd)=$&half rise=1
let from = slept + 1u
let to = slept + 3u
meas tran supply_avg avg i(vdd) from=$&from to=$&to
meas tran iref_avg avg i(vipin) from=$&from to=$&to
meas tran viref_avg avg v(iref) from=$&from to=$&to
let supply_ua = -supply_avg*1e6
let iref_ua = iref_avg*1e6
let iref_v = viref_avg
print supply_ua iref_ua iref_v
.endc
.end
