* extracted
.subckt comparator vdd vss bp nbias pd az en clk cmp
X29 o1n ins xpre1_tail vss sg13_lv_nmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=0.3u pre_layout=0
X148 xpre1_tail ins o1n vss sg13_lv_nmos ad=4.76p pd=28.68u as=4.76p ps=28.68u w=14u l=0.3u pre_layout=0
X50 xfront_xsws_mid az_b ins vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u
+ w=0.5u l=1u pre_layout=0
X51 o1n az_b xfront_xsws_mid vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
Cw151 ins xpre1_tail 2.5006e-15
.ends comparator
.subckt sampler vdd vss vin ramp smp rsel bp
X1 mid smpb ins vss sg13_lv_nmos w=2u l=0.13u
.ends sampler
