Crossings
=========

Figures from ``make crossings``, run on 2026-12-26 on revision a7cda28, on the
schematic (no extracted layout), written by benches/crossings.py from what ``signoff sim`` printed.
A limit is that of the row which judges the figure in CI at the specification's corners. Here it
is only compared, and a figure outside it is marked as missed. Trim code 8 throughout.

- ff_cold_high: ff, 1.32 V, -40 C, typical passives
- ff_hot_low: ff, 1.08 V, 105 C, typical passives
- ff_wcs_hot_high: ff, 1.32 V, 105 C, wcs passives
- ss_bcs_cold_low: ss, 1.08 V, -40 C, bcs passives
- ss_cold_high: ss, 1.32 V, -40 C, typical passives
- ss_hot_low: ss, 1.08 V, 105 C, typical passives
- ss_wcs_hot_low: ss, 1.08 V, 105 C, wcs passives

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_cold_high
     - ff_hot_low
     - ff_wcs_hot_high
     - ss_bcs_cold_low
     - ss_cold_high
     - ss_hot_low
     - ss_wcs_hot_low
   * - autozero_loop.crossover
     - 
     - 7.558e+06
     - 2.252e+06
     - 3.072e+06
     - 5.267e+06
     - 7.3e+06
     - 1.723e+06
     - 1.276e+06
   * - autozero_loop.crossover_deg
     - 
     - -84.18
     - -79.73
     - -81.79
     - -75.64
     - -83.8
     - -79.19
     - -80
   * - autozero_loop.dc_gain
     - 
     - 6.416
     - 5.119
     - 5.548
     - 5.788
     - 6.713
     - 5.39
     - 5.771
   * - autozero_loop.phase_margin_deg
     - at least 60
     - 95.82
     - 100.3
     - 98.21
     - 104.4
     - 96.2
     - 100.8
     - 100
   * - bias_wake.boost_ns
     - 
     - 356.7
     - 290.1
     - 330.1
     - 353.9
     - 402.6
     - 319.9
     - 326.2
   * - bias_wake.ended
     - 
     - 5.568e-07
     - 4.902e-07
     - 5.301e-07
     - 5.54e-07
     - 6.026e-07
     - 5.2e-07
     - 5.263e-07
   * - bias_wake.isettled
     - 
     - 1.035e-06
     - 1.033e-06
     - 1.044e-06
     - 9.95e-07
     - 1.017e-06
     - 1.016e-06
     - 1.016e-06
   * - bias_wake.istart
     - 
     - 1.036e-06
     - 1.033e-06
     - 1.045e-06
     - 9.948e-07
     - 1.018e-06
     - 1.015e-06
     - 1.015e-06
   * - bias_wake.released
     - 
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
   * - bias_wake.wake_current_error_pct
     - -0.1 to 0.1
     - 0.01449
     - 0.0248
     - 0.08436
     - -0.01257
     - 0.01012
     - -0.09599
     - -0.1023 (missed)
   * - midscale.active_power_uw
     - 
     - 162.1
     - 124
     - 157
     - 120.7
     - 155.6
     - 118.9
     - 117.4
   * - midscale.code_50
     - 
     - 122
     - 122
     - 132
     - 114
     - 124
     - 124
     - 135
   * - midscale.cpu_seconds_per_cycle
     - 
     - 0.4257
     - 0.4081
     - 0.4325
     - 0.443
     - 0.4538
     - 0.4197
     - 0.4325
   * - noise.att_mid
     - 
     - 0.9323
     - 0.9395
     - 0.9428
     - 0.933
     - 0.9348
     - 0.9417
     - 0.9446
   * - noise.chain_uv
     - 
     - 41.18
     - 70.78
     - 60.95
     - 56.12
     - 42.9
     - 76.66
     - 72.79
   * - noise.gain_mid
     - 
     - 261.1
     - 130.6
     - 171.2
     - 184.1
     - 288.4
     - 152
     - 188.5
   * - noise.ktc_uv
     - 
     - 58.7
     - 74.46
     - 70.88
     - 61.85
     - 58.63
     - 74.38
     - 70.82
   * - noise.noise_uv
     - at most 300
     - 71.71
     - 102.7
     - 93.48
     - 83.51
     - 72.65
     - 106.8
     - 101.6
   * - noise.rchk_ohm
     - 
     - 1.337e+04
     - 2.095e+04
     - 2.388e+04
     - 1.15e+04
     - 1.337e+04
     - 2.095e+04
     - 2.388e+04
   * - noise.rsil_noise_ratio
     - 
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ramp.current_change_pct
     - at most 1
     - 0.1392
     - 0.7799
     - 0.695
     - 0.1591
     - 0.09837
     - 0.5999
     - 0.5999
   * - ramp.ramp_intercept_mv
     - 
     - 1.353
     - 2.385
     - 1.921
     - 2.103
     - 1.395
     - 2.65
     - 2.652
   * - ramp.reset_leak_na
     - 
     - 0.0007263
     - 0.5819
     - 0.5819
     - 3.413e-06
     - 3.413e-06
     - 0.01238
     - 0.01238
   * - ramp.reset_level_mv
     - 
     - 1.509
     - 2.443
     - 1.993
     - 2.236
     - 1.538
     - 2.727
     - 2.719
   * - ramp.reset_low
     - 
     - -0.01696
     - -0.01284
     - -0.01484
     - -0.01375
     - -0.01612
     - -0.01185
     - -0.01072
   * - ramp.reset_node_min_mv
     - 
     - -16.96
     - -12.84
     - -14.84
     - -13.75
     - -16.12
     - -11.85
     - -10.72
   * - ramp.rest8
     - 
     - 0.001509
     - 0.002443
     - 0.001993
     - 0.002236
     - 0.001538
     - 0.002727
     - 0.002719
   * - ramp.slope_code0_error_pct
     - at most -2
     - -13.53
     - -13.3
     - -19.63
     - -8.136
     - -15.18
     - -15.07
     - -22.59
   * - ramp.slope_code15_error_pct
     - at least 2
     - 18.84
     - 18.72
     - 9.847
     - 26.3
     - 16.61
     - 16.47
     - 6.165
   * - ramp.slope_code8_error_pct
     - 
     - 3.724
     - 3.754
     - -3.932
     - 10.23
     - 1.773
     - 1.755
     - -7.255
   * - ramp.slope_mv_cycle
     - 
     - 3.112
     - 3.113
     - 2.882
     - 3.307
     - 3.053
     - 3.053
     - 2.782
   * - ramp.source_current_ua
     - 
     - 1.036
     - 1.036
     - 1.048
     - 0.9954
     - 1.018
     - 1.018
     - 1.018
   * - ramp.start0
     - 
     - 0.01772
     - 0.01863
     - 0.01703
     - 0.01938
     - 0.01744
     - 0.01851
     - 0.01707
   * - ramp.start15
     - 
     - 0.02437
     - 0.02553
     - 0.02329
     - 0.02666
     - 0.02399
     - 0.02541
     - 0.02343
   * - ramp.start8
     - 
     - 0.02127
     - 0.02231
     - 0.02037
     - 0.02327
     - 0.02093
     - 0.02219
     - 0.02046
   * - ramp.stop0
     - 
     - 0.06752
     - 0.06857
     - 0.06333
     - 0.0723
     - 0.06629
     - 0.06743
     - 0.06165
   * - ramp.stop15
     - 
     - 0.09283
     - 0.09391
     - 0.08657
     - 0.09941
     - 0.09116
     - 0.09249
     - 0.08458
   * - ramp.stop8
     - 
     - 0.08101
     - 0.08207
     - 0.0757
     - 0.08676
     - 0.07956
     - 0.0808
     - 0.07388
   * - ramp.trim_high_pct
     - 
     - 17.02
     - 17.02
     - 17.02
     - 17.02
     - 17.02
     - 17.02
     - 17.02
   * - ramp.trim_low_pct
     - 
     - -14.89
     - -14.89
     - -14.89
     - -14.89
     - -14.89
     - -14.89
     - -14.89
   * - ramp.trim_step_max_pct
     - at most 2.2
     - 2.128
     - 2.128
     - 2.128
     - 2.128
     - 2.128
     - 2.128
     - 2.128
   * - ramp.trim_step_min_pct
     - 
     - 2.128
     - 2.127
     - 2.127
     - 2.128
     - 2.128
     - 2.128
     - 2.128
   * - sampler.g_min_ramp_us
     - 
     - 312
     - 144.4
     - 189.6
     - 80.58
     - 195.2
     - 89.23
     - 89.23
   * - sampler.g_min_us
     - 
     - 555.8
     - 325.5
     - 520.6
     - 41.08
     - 259.3
     - 128.6
     - 128.6
   * - sampler.settle_error_mv
     - -0.3 to 0.3
     - -0.0002
     - -0.0481
     - -0.0234
     - -0.0002
     - -0.0001
     - -0.0049
     - -0.0049
   * - sampler.vbp
     - 
     - 0.576
     - 0.5759
     - 0.576
     - 0.576
     - 0.576
     - 0.576
     - 0.576
   * - sampler.vpin
     - 
     - 0.576
     - 0.576
     - 0.576
     - 0.576
     - 0.576
     - 0.576
     - 0.576
   * - sampler_leak.leak_avg
     - 
     - 1.927e-13
     - 1.602e-10
     - 1.873e-10
     - 3.688e-16
     - 3.685e-16
     - 4.745e-12
     - 4.774e-12
   * - sampler_leak.leak_na
     - at most 1
     - 0.0001927
     - 0.1602
     - 0.1873
     - 3.688e-07
     - 3.685e-07
     - 0.004745
     - 0.004773
   * - sampler_leak.leak_start
     - 
     - -4.642e-12
     - -2.855e-09
     - -3.315e-09
     - -1.02e-14
     - -1.02e-14
     - -9.914e-11
     - -9.975e-11
   * - sampler_leak.leak_start_na
     - 
     - -0.004642
     - -2.855
     - -3.314
     - -1.02e-05
     - -1.02e-05
     - -0.09914
     - -0.09975
   * - sampler_leak.vmid
     - 
     - 0.4547
     - 0.2701
     - 0.3671
     - 0.5142
     - 0.5242
     - 0.3311
     - 0.3315
