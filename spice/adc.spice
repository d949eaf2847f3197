* agave-ramp top level
* Decks include the four cells and spice/control.spice ahead of this file.
.subckt adc vdd vss vin iref ref_en clk rst_n start trim0 trim1 trim2 trim3
+ data0 data1 data2 data3 data4 data5 data6 data7 ready

* control logic
Xctrl vdd vss clk rst_n start cmp pd smp az rsel en rrst ready
+ data0 data1 data2 data3 data4 data5 data6 data7 control

* analog blocks
Xbias vdd vss iref pd nbias pbias pcas ref_en bias
Xramp vdd vss pbias pcas rrst trim0 trim1 trim2 trim3 ramp ramp
Xsampler vdd vss vin ramp smp rsel bp sampler
Xcomparator vdd vss bp nbias pd az en clk cmp comparator

* estimated wire loads
XCwpd pd vss cparasitic c=15f
XCwsmp smp vss cparasitic c=10f
XCwaz az vss cparasitic c=10f
XCwrsel rsel vss cparasitic c=10f
XCwen en vss cparasitic c=10f
XCwrrst rrst vss cparasitic c=10f
XCwclk clk vss cparasitic c=20f
XCwvin vin vss cparasitic c=20f
.ends adc
