ramp block: source current against output voltage, trim and slope
.include spice/bias.spice
.include spice/ramp.spice
.include benches/reference.spice

vsup vdd 0 {vdd}

* held output, for the DC sweeps
* The trim code comes from vcode and is decoded into four bit drivers behind 1 kOhm.
vpda pda 0 0
rpda pda pdina 1k
vrsta rsta 0 0
rrsta rsta rrstina 1k
vcode code 0 8
btrim0 bit0 0 v = {vdd}*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))
btrim1 bit1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
btrim2 bit2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
btrim3 bit3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rtrim0 bit0 trima0 1k
rtrim1 bit1 trima1 1k
rtrim2 bit2 trima2 1k
rtrim3 bit3 trima3 1k
Xrefa vdd 0 irefa ref_ena reference
Xbiasa vdd 0 irefa pdina nbiasa pbiasa ref_ena bias
Xrampa vdd 0 pbiasa rrstina trima0 trima1 trima2 trima3 outa ramp
vouta outa 0 0.4

* free output, for the slope
vpdb pdb 0 0
rpdb pdb pdinb 1k
vrstb rstb 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rrstb rstb rrstinb 1k
vhigh high 0 {vdd}
rtrimb0 0 trimb0 1k
rtrimb1 0 trimb1 1k
rtrimb2 0 trimb2 1k
rtrimb3 high trimb3 1k
Xrefb vdd 0 irefb ref_enb reference
Xbiasb vdd 0 irefb pdinb nbiasb pbiasb ref_enb bias
Xrampb vdd 0 pbiasb rrstinb trimb0 trimb1 trimb2 trimb3 outb ramp

.control
set num_threads=1

* current against output voltage, code 8
dc vouta 0 0.85 0.01
let isource = i(vouta)
let izero = isource[0]
let itop = isource[length(isource)-1]
let current_change_pct = 100*abs(itop - izero)/izero
let source_current_ua = 1e6*izero
print current_change_pct
print source_current_ua

* trim codes at 0.4 V
dc vcode 0 15 1
let itrim = i(vouta)
let inominal = itrim[8]
let trim_low_pct = 100*(itrim[0]/inominal - 1)
let trim_high_pct = 100*(itrim[15]/inominal - 1)
let steps = itrim[1,15] - itrim[0,14]
let trim_step_max_pct = 100*vecmax(abs(steps))/inominal
let trim_step_min_pct = 100*vecmin(steps)/inominal
print trim_low_pct
print trim_high_pct
print trim_step_max_pct
print trim_step_min_pct

* reset switch leakage, off, with out held at 0.85 V
alter vouta dc = 0.85
op
let reset_leak_na = 1e9*abs(@n.xrampa.xmrs1.nsg13_lv_nmos[ids])
print reset_leak_na

* slope after reset release
tran 1n 1.6u
meas tran vstart find v(outb) at=0.5u
meas tran vstop find v(outb) at=1.5u
let slope_mv_cycle = 1e3*(vstop - vstart)*31.25e-9/1e-6
print slope_mv_cycle
.endc
.end
