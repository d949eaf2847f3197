ramp block: source current against output voltage, trim, slope and reset
.include spice/bias.spice
.include spice/ramp.spice
.include spice/sampler.spice
.include spice/comparator.spice
.include benches/reference.spice

* KLU, because Sparse 1.3 factors the extracted comparator's floating resistor bodies about 30 times slower.
* With three comparators and five bias copies the operating point at slow_cold fell back to a transient
* one. 1 TOhm from every node to ground lets it converge, and draws 0.85 pA from the ramp at most.
.option klu rshunt=1e12

vsup vdd 0 {vdd}

* held outputs, code 8 for the bend and code 15 for the trim segments
vpda pda 0 0
rpda pda pdina 1k
vrsta rsta 0 0
rrsta rsta rrstina 1k
vhigha higha 0 {vdd}
rhigha higha highina 1k
rlowa 0 lowina 1k
Xrefa vdd 0 irefa ref_ena reference
Xbiasa vdd 0 irefa pdina nbiasa pbiasa pcasa ref_ena bias
Xrampa vdd 0 pbiasa pcasa rrstina lowina lowina lowina highina outa ramp
vouta outa 0 0.4
Xrefc vdd 0 irefc ref_enc reference
Xbiasc vdd 0 irefc pdina nbiasc pbiasc pcasc ref_enc bias
Xrampc vdd 0 pbiasc pcasc rrstina highina highina highina highina outc ramp
voutc outc 0 0.4

* free outputs at codes 0, 8 and 15, for slope and reset
* Each ramp has its own reference and bias and drives its next stage as in the converter:
* the ramp gate closed onto the bottom plate, the input gate off, and the comparator's
* top plates isolated after auto-zero, ahead of the release.
vpdb pdb 0 0
rpdb pdb pdinb 1k
vrstb rstb 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
rrstb rstb rrstinb 1k
vhigh high 0 {vdd}
rhigh high highb 1k
rlow 0 lowb 1k
vsmp smps 0 0
rsmp smps smp 1k
vrsel rsels 0 {vdd}
rrsel rsels rsel 1k
vaz azs 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
raz azs az 1k
ven ens 0 0
ren ens en 1k
vclk clks 0 0
rclk clks clk 1k
vin ins 0 0.4
rin ins vin 1k

Xref8 vdd 0 iref8 ref_en8 reference
Xbias8 vdd 0 iref8 pdinb nbias8 pbias8 pcas8 ref_en8 bias
Xramp8 vdd 0 pbias8 pcas8 rrstinb lowb lowb lowb highb out8 ramp
Xsampler8 vdd 0 vin out8 smp rsel bp8 sampler
Xcomparator8 vdd 0 bp8 nbias8 pdinb az en clk cmp8 comparator

Xref0 vdd 0 iref0 ref_en0 reference
Xbias0 vdd 0 iref0 pdinb nbias0 pbias0 pcas0 ref_en0 bias
Xramp0 vdd 0 pbias0 pcas0 rrstinb lowb lowb lowb lowb out0 ramp
Xsampler0 vdd 0 vin out0 smp rsel bp0 sampler
Xcomparator0 vdd 0 bp0 nbias0 pdinb az en clk cmp0 comparator

Xref15 vdd 0 iref15 ref_en15 reference
Xbias15 vdd 0 iref15 pdinb nbias15 pbias15 pcas15 ref_en15 bias
Xramp15 vdd 0 pbias15 pcas15 rrstinb highb highb highb highb out15 ramp
Xsampler15 vdd 0 vin out15 smp rsel bp15 sampler
Xcomparator15 vdd 0 bp15 nbias15 pdinb az en clk cmp15 comparator

.control
set num_threads=1

* current against output voltage, code 8
* A two-point sweep, so the 0.85 V point starts from the 0 V solution. Alone it found no
* operating point at slow_cold and fell back to a transient one.
dc vouta 0 0.85 0.85
let isource = i(vouta)
let izero = isource[0]
let itop = isource[1]
let current_change_pct = 100*abs(itop - izero)/izero
let source_current_ua = 1e6*izero
print current_change_pct
print source_current_ua

* reset switch leakage, off, with out held at 0.85 V
let reset_leak_na = 1e9*abs(@n.xrampa.xmrs1.nsg13_lv_nmos[ids])
print reset_leak_na

* trim segments at 0.4 V, against code 7
* Code k draws the base and the segments of its set bits, so the step from k to k+1 is the
* segment of its lowest clear bit less every segment below it.
let ibase = abs(@n.xrampc.xbase.xmc.nsg13_lv_pmos[ids])
let iseg0 = abs(@n.xrampc.xseg0.xmc.nsg13_lv_pmos[ids])
let iseg1 = abs(@n.xrampc.xseg1.xmc.nsg13_lv_pmos[ids])
let iseg2 = abs(@n.xrampc.xseg2.xmc.nsg13_lv_pmos[ids])
let iseg3 = abs(@n.xrampc.xseg3.xmc.nsg13_lv_pmos[ids])
let inominal = ibase + iseg0 + iseg1 + iseg2
let trim_low_pct = 100*(ibase/inominal - 1)
let trim_high_pct = 100*((ibase + iseg0 + iseg1 + iseg2 + iseg3)/inominal - 1)
let step1 = iseg1 - iseg0
let step2 = iseg2 - iseg1 - iseg0
let step3 = iseg3 - iseg2 - iseg1 - iseg0
let stepmax = max(max(abs(iseg0), abs(step1)), max(abs(step2), abs(step3)))
let stepmin = min(min(iseg0, step1), min(step2, step3))
let trim_step_max_pct = 100*stepmax/inominal
let trim_step_min_pct = 100*stepmin/inominal
print trim_low_pct trim_high_pct
print trim_step_max_pct trim_step_min_pct

* slopes after the release at 200 ns, against 96 mV/us (57.6 mV in 0.6 us)
alter vouta dc = 0.4
save v(out0) v(out8) v(out15) v(xramp8.reset)
tran 4n 1u
meas tran rest8 avg v(out8) from=120n to=195n
meas tran start0 find v(out0) at=0.4u
meas tran stop0 find v(out0) at=1u
meas tran start8 find v(out8) at=0.4u
meas tran stop8 find v(out8) at=1u
meas tran start15 find v(out15) at=0.4u
meas tran stop15 find v(out15) at=1u
meas tran reset_low min v(xramp8.reset) from=195n to=400n
let slope_mv_cycle = 1e3*(stop8 - start8)*31.25e-9/0.6e-6
let slope_code0_error_pct = 100*((stop0 - start0)/0.0576 - 1)
let slope_code15_error_pct = 100*((stop15 - start15)/0.0576 - 1)
let slope_code8_error_pct = 100*((stop8 - start8)/0.0576 - 1)
let reset_level_mv = 1e3*rest8
let reset_node_min_mv = 1e3*reset_low
let ramp_intercept_mv = 1e3*(start8 - (stop8 - start8)/3)
print slope_mv_cycle slope_code0_error_pct slope_code8_error_pct slope_code15_error_pct
print reset_level_mv reset_node_min_mv ramp_intercept_mv
.endc
.end
