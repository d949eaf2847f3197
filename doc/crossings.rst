Crossings
=========

Figures from ``make crossings``, run on 2026-12-26 on revision 96acea9-dirty, on the
schematic (no extracted layout), written by benches/crossings.py from what ``signoff sim`` printed.
A limit is that of the row which judges the figure in CI at the specification's corners, except
the ramp source's current change, held to 0.35% at the crossings. Here a limit is only compared,
and a figure outside it is marked as missed. Trim code 8 throughout, and code 0 as well in bench
bias_wake.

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
     - 2.779e+07
     - 1.116e+07
     - 1.398e+07
     - 2.377e+07
     - 2.596e+07
     - 8.644e+06
     - 6.342e+06
   * - autozero_loop.crossover_deg
     - 
     - -77.8
     - -78.4
     - -80.27
     - -63.41
     - -77.2
     - -75.81
     - -77.65
   * - autozero_loop.dc_gain
     - 
     - 6.417
     - 5.119
     - 5.548
     - 5.788
     - 6.713
     - 5.393
     - 5.777
   * - autozero_loop.phase_margin_deg
     - at least 60
     - 102.2
     - 101.6
     - 99.73
     - 116.6
     - 102.8
     - 104.2
     - 102.3
   * - bias_wake.boost_ns
     - 
     - 306.5
     - 283.8
     - 283.2
     - 390.6
     - 394.6
     - 350.7
     - 357
   * - bias_wake.ended
     - 
     - 5.065e-07
     - 4.839e-07
     - 4.833e-07
     - 5.907e-07
     - 5.947e-07
     - 5.507e-07
     - 5.571e-07
   * - bias_wake.isettled0
     - 
     - 8.609e-07
     - 8.549e-07
     - 8.652e-07
     - 8.24e-07
     - 8.457e-07
     - 8.364e-07
     - 8.397e-07
   * - bias_wake.isettled8
     - 
     - 1.033e-06
     - 1.026e-06
     - 1.038e-06
     - 9.888e-07
     - 1.015e-06
     - 1.004e-06
     - 1.008e-06
   * - bias_wake.istart0
     - 
     - 8.61e-07
     - 8.551e-07
     - 8.654e-07
     - 8.24e-07
     - 8.457e-07
     - 8.364e-07
     - 8.396e-07
   * - bias_wake.istart8
     - 
     - 1.033e-06
     - 1.026e-06
     - 1.038e-06
     - 9.888e-07
     - 1.015e-06
     - 1.003e-06
     - 1.007e-06
   * - bias_wake.released
     - 
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
   * - bias_wake.wake_current_error_code0_pct
     - 
     - 0.004588
     - 0.02105
     - 0.02321
     - 0.004478
     - 0.008289
     - -0.004878
     - -0.004919
   * - bias_wake.wake_current_error_code8_pct
     - 
     - 0.003872
     - 0.01891
     - 0.02187
     - 0.0008192
     - 0.006701
     - -0.01873
     - -0.01896
   * - bias_wake.wake_current_error_pct
     - -0.1 to 0.1
     - 0.004588
     - 0.02105
     - 0.02321
     - 0.004478
     - 0.008289
     - -0.01873
     - -0.01896
   * - midscale.active_power_uw
     - 
     - 165.3
     - 126.6
     - 160.4
     - 122.6
     - 158.2
     - 121
     - 119.2
   * - midscale.code_50
     - 
     - 122
     - 123
     - 134
     - 115
     - 125
     - 126
     - 138
   * - midscale.cpu_seconds_per_cycle
     - 
     - 0.4407
     - 0.4245
     - 0.4447
     - 0.4727
     - 0.457
     - 0.4377
     - 0.4464
   * - noise.att_mid
     - 
     - 0.9322
     - 0.9395
     - 0.9429
     - 0.9329
     - 0.9346
     - 0.9417
     - 0.9446
   * - noise.chain_uv
     - 
     - 34.32
     - 55.79
     - 48.41
     - 47.38
     - 35.42
     - 59.37
     - 56.26
   * - noise.gain_mid
     - 
     - 261
     - 129.9
     - 170.1
     - 184
     - 288.4
     - 151.6
     - 187.9
   * - noise.ktc_uv
     - 
     - 58.71
     - 74.45
     - 70.87
     - 61.85
     - 58.63
     - 74.37
     - 70.81
   * - noise.noise_uv
     - at most 300
     - 68
     - 93.04
     - 85.83
     - 77.92
     - 68.5
     - 95.16
     - 90.44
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
     - at most 0.35
     - 0.004935
     - 0.319
     - 0.09141
     - 0.05168
     - 0.008606
     - 0.2886
     - 0.2776
   * - ramp.ramp_intercept_mv
     - 
     - 1.323
     - 2.317
     - 1.85
     - 2.064
     - 1.372
     - 2.587
     - 2.605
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
     - 1.472
     - 2.401
     - 1.947
     - 2.199
     - 1.509
     - 2.68
     - 2.687
   * - ramp.reset_low
     - 
     - -0.01671
     - -0.01274
     - -0.01485
     - -0.01387
     - -0.01607
     - -0.01182
     - -0.01069
   * - ramp.reset_node_min_mv
     - 
     - -16.71
     - -12.74
     - -14.85
     - -13.87
     - -16.07
     - -11.82
     - -10.69
   * - ramp.rest8
     - 
     - 0.001472
     - 0.002401
     - 0.001947
     - 0.002199
     - 0.001509
     - 0.00268
     - 0.002687
   * - ramp.slope_code0_error_pct
     - at most -2
     - -13.37
     - -13.78
     - -20.45
     - -7.926
     - -14.89
     - -15.75
     - -23.02
   * - ramp.slope_code15_error_pct
     - at least 2
     - 19.22
     - 18.51
     - 9.292
     - 26.71
     - 17.1
     - 15.84
     - 5.839
   * - ramp.slope_code8_error_pct
     - 
     - 3.993
     - 3.413
     - -4.617
     - 10.54
     - 2.161
     - 1.094
     - -7.635
   * - ramp.slope_mv_cycle
     - 
     - 3.12
     - 3.102
     - 2.861
     - 3.316
     - 3.065
     - 3.033
     - 2.771
   * - ramp.source_current_ua
     - 
     - 1.033
     - 1.027
     - 1.039
     - 0.9889
     - 1.015
     - 1.004
     - 1.008
   * - ramp.start0
     - 
     - 0.01773
     - 0.01848
     - 0.01681
     - 0.01939
     - 0.01748
     - 0.01833
     - 0.01695
   * - ramp.start15
     - 
     - 0.0244
     - 0.02541
     - 0.02311
     - 0.02669
     - 0.02406
     - 0.02521
     - 0.02331
   * - ramp.start8
     - 
     - 0.02129
     - 0.02217
     - 0.02016
     - 0.02329
     - 0.02099
     - 0.022
     - 0.02034
   * - ramp.stop0
     - 
     - 0.06763
     - 0.06814
     - 0.06263
     - 0.07243
     - 0.0665
     - 0.06686
     - 0.06128
   * - ramp.stop15
     - 
     - 0.09307
     - 0.09368
     - 0.08606
     - 0.09968
     - 0.09151
     - 0.09193
     - 0.08427
   * - ramp.stop8
     - 
     - 0.08119
     - 0.08174
     - 0.0751
     - 0.08696
     - 0.07983
     - 0.08023
     - 0.07354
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
     - 2.127
     - 2.127
     - 2.127
     - 2.127
     - 2.127
     - 2.127
     - 2.127
   * - sampler.g_min_ramp_us
     - 
     - 656.9
     - 353.2
     - 509.2
     - 85.32
     - 332.7
     - 175.4
     - 175.4
   * - sampler.g_min_us
     - 
     - 563.4
     - 330.5
     - 524.8
     - 41.85
     - 264.3
     - 131.2
     - 131.2
   * - sampler.settle_error_mv
     - -0.3 to 0.3
     - -0.0001
     - -0.0368
     - -0.0175
     - -0.0001
     - -0.0001
     - -0.0013
     - -0.0013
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
     - 1.287e-13
     - 1.083e-10
     - 1.261e-10
     - 2.33e-16
     - 2.327e-16
     - 3.177e-12
     - 3.192e-12
   * - sampler_leak.leak_avg_na
     - at most 1
     - 0.0001287
     - 0.1082
     - 0.1261
     - 2.33e-07
     - 2.327e-07
     - 0.003177
     - 0.003192
   * - sampler_leak.leak_max
     - 
     - 3.728e-12
     - 2.239e-09
     - 2.542e-09
     - 8.02e-15
     - 8.035e-15
     - 7.814e-11
     - 7.843e-11
   * - sampler_leak.leak_max_na
     - 
     - 0.003728
     - 2.239
     - 2.542
     - 8.02e-06
     - 8.035e-06
     - 0.07814
     - 0.07843
   * - sampler_leak.leak_start
     - 
     - -3.103e-12
     - -1.946e-09
     - -2.238e-09
     - -6.442e-15
     - -6.441e-15
     - -6.653e-11
     - -6.683e-11
   * - sampler_leak.leak_start_na
     - 
     - -0.003103
     - -1.946
     - -2.238
     - -6.442e-06
     - -6.441e-06
     - -0.06653
     - -0.06683
   * - sampler_leak.plate_c_100mv_ff
     - 
     - 39.63
     - 40.08
     - 41.68
     - 38.11
     - 39.73
     - 40.22
     - 42.22
   * - sampler_leak.plate_c_800mv_ff
     - 
     - 52.58
     - 51.46
     - 54.38
     - 48.34
     - 50.63
     - 50.34
     - 52.34
   * - sampler_leak.plate_c_change_ff
     - 
     - 12.95
     - 11.38
     - 12.7
     - 10.22
     - 10.9
     - 10.12
     - 10.12
   * - sampler_leak.plate_c_spread_ff
     - 
     - 13.11
     - 11.97
     - 12.88
     - 10.72
     - 11.33
     - 10.56
     - 10.56
   * - sampler_leak.plate_leak_avg_na
     - 
     - 0.1393
     - 0.6621
     - 1.148
     - 0.001726
     - 0.009475
     - 0.4051
     - 0.4051
   * - sampler_leak.plate_leak_max_na
     - at most 0.5
     - 0.6241 (missed)
     - 3.507 (missed)
     - 5.264 (missed)
     - 0.01395
     - 0.04659
     - 0.738 (missed)
     - 0.738 (missed)
   * - sampler_leak.vmid
     - 
     - 0.4548
     - 0.2626
     - 0.3609
     - 0.5264
     - 0.533
     - 0.337
     - 0.3374
