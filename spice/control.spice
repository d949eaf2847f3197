* Control logic, co-simulated in Icarus Verilog through d_cosim

.subckt control vdd vss clk rst_n start cmp pd smp az rsel en rrst ready
+ data0 data1 data2 data3 data4 data5 data6 data7

* Inputs at half supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(cmp vss)]
+ [clk_d rst_n_d start_d cmp_d] control_in
.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Sequencer
* The first node of each vector is the top bit of the module's vector port.
* pd, rsel and rrst arrive inverted so that the operating point, taken while
* d_cosim still holds its outputs low, sees the reset state.
* The output delay is a flip-flop's clock to output, not the 1 ns default.
alogic [clk_d rst_n_d start_d cmp_d]
+ [~pd_d smp_d az_d ~rsel_d en_d ~rrst_d ready_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] control_logic
.model control_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ctrl.vvp"] delay=200p

* Outputs with standard-cell edges
aout [pd_d smp_d az_d rsel_d en_d rrst_d ready_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d]
+ [%vd(pd vss) %vd(smp vss) %vd(az vss) %vd(rsel vss) %vd(en vss) %vd(rrst vss) %vd(ready vss)
+ %vd(data7 vss) %vd(data6 vss) %vd(data5 vss) %vd(data4 vss)
+ %vd(data3 vss) %vd(data2 vss) %vd(data1 vss) %vd(data0 vss)] control_out
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends control
