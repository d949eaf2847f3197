Crossings
=========

Figures from ``make crossings``, run on 2026-12-25 on revision 7bc06ec-dirty, on the
schematic (no extracted layout), written by benches/crossings.py from what ``signoff sim`` printed.
A limit is that of the row which judges the figure in CI at the specification's corners. Here it
is only compared, and a figure outside it is marked as missed. Trim code 8 throughout.

- ff_cold_high: ff, 1.32 V, -40 C, typical passives
- ff_hot_low: ff, 1.08 V, 105 C, typical passives
- ff_wcs_hot_high: ff, 1.32 V, 105 C, wcs passives
- ss_bcs_cold_low: ss, 1.08 V, -40 C, bcs passives
- ss_cold_high: ss, 1.32 V, -40 C, typical passives
- ss_hot_low: ss, 1.08 V, 105 C, typical passives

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
   * - autozero_loop.crossover
     - 
     - 7.665e+06
     - 2.257e+06
     - 3.085e+06
     - 5.302e+06
     - 7.403e+06
     - 1.726e+06
   * - autozero_loop.crossover_deg
     - 
     - -80.97
     - -78.49
     - -80.01
     - -73.57
     - -80.75
     - -78.2
   * - autozero_loop.dc_gain
     - 
     - 6.416
     - 5.119
     - 5.548
     - 5.788
     - 6.713
     - 5.39
   * - autozero_loop.phase_margin_deg
     - at least 60
     - 99.03
     - 101.5
     - 99.99
     - 106.4
     - 99.25
     - 101.8
   * - bias_wake.boost_ns
     - 
     - 356.7
     - 290.1
     - 330.1
     - 353.9
     - 402.6
     - 319.9
   * - bias_wake.ended
     - 
     - 5.568e-07
     - 4.902e-07
     - 5.301e-07
     - 5.54e-07
     - 6.026e-07
     - 5.2e-07
   * - bias_wake.isettled
     - 
     - 1.035e-06
     - 1.033e-06
     - 1.044e-06
     - 9.95e-07
     - 1.017e-06
     - 1.016e-06
   * - bias_wake.istart
     - 
     - 1.036e-06
     - 1.033e-06
     - 1.045e-06
     - 9.948e-07
     - 1.018e-06
     - 1.015e-06
   * - bias_wake.released
     - 
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
     - 2.001e-07
   * - bias_wake.wake_current_error_pct
     - -0.1 to 0.1
     - 0.01449
     - 0.02489
     - 0.08436
     - -0.01258
     - 0.01012
     - -0.09599
   * - midscale.active_power_uw
     - 
     - 161.9
     - 123.6
     - 156.5
     - 120.5
     - 155.4
     - 118.7
   * - midscale.code_50
     - 
     - 122
     - 122
     - 132
     - 114
     - 124
     - 123
   * - midscale.cpu_seconds_per_cycle
     - 
     - 0.6205
     - 0.5864
     - 0.6099
     - 0.6425
     - 0.6457
     - 0.6243
   * - noise.att_mid
     - 
     - 0.9323
     - 0.9396
     - 0.9429
     - 0.9331
     - 0.9348
     - 0.9418
   * - noise.chain_uv
     - 
     - 34.24
     - 53.64
     - 48.09
     - 43.24
     - 34.35
     - 55.01
   * - noise.gain_mid
     - 
     - 230
     - 119.2
     - 151.8
     - 169.2
     - 265.2
     - 138.5
   * - noise.ktc_uv
     - 
     - 58.7
     - 74.45
     - 70.87
     - 61.84
     - 58.63
     - 74.36
   * - noise.noise_uv
     - at most 300
     - 67.96
     - 91.76
     - 85.65
     - 75.46
     - 67.95
     - 92.5
   * - noise.rchk_ohm
     - 
     - 1.337e+04
     - 2.095e+04
     - 2.388e+04
     - 1.15e+04
     - 1.337e+04
     - 2.095e+04
   * - noise.rsil_noise_ratio
     - 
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
     - 0.09836
     - 0.5999
   * - ramp.ramp_intercept_mv
     - 
     - 1.347
     - 2.379
     - 1.909
     - 2.101
     - 1.393
     - 2.649
   * - ramp.reset_leak_na
     - 
     - 0.0007263
     - 0.5819
     - 0.5819
     - 3.413e-06
     - 3.413e-06
     - 0.01238
   * - ramp.reset_level_mv
     - 
     - 1.507
     - 2.441
     - 1.99
     - 2.236
     - 1.537
     - 2.727
   * - ramp.reset_low
     - 
     - -0.01696
     - -0.01285
     - -0.01484
     - -0.01375
     - -0.01612
     - -0.01185
   * - ramp.reset_node_min_mv
     - 
     - -16.96
     - -12.85
     - -14.84
     - -13.75
     - -16.12
     - -11.85
   * - ramp.rest8
     - 
     - 0.001507
     - 0.002441
     - 0.00199
     - 0.002236
     - 0.001537
     - 0.002727
   * - ramp.slope_code0_error_pct
     - at most -2
     - -13.59
     - -13.34
     - -19.82
     - -8.123
     - -15.17
     - -15.04
   * - ramp.slope_code15_error_pct
     - at least 2
     - 18.8
     - 18.69
     - 9.679
     - 26.32
     - 16.63
     - 16.5
   * - ramp.slope_code8_error_pct
     - 
     - 3.674
     - 3.718
     - -4.108
     - 10.25
     - 1.786
     - 1.782
   * - ramp.slope_mv_cycle
     - 
     - 3.11
     - 3.111
     - 2.877
     - 3.307
     - 3.054
     - 3.053
   * - ramp.source_current_ua
     - 
     - 1.036
     - 1.036
     - 1.048
     - 0.9954
     - 1.018
     - 1.018
   * - ramp.start0
     - 
     - 0.0177
     - 0.01862
     - 0.01699
     - 0.01938
     - 0.01744
     - 0.01851
   * - ramp.start15
     - 
     - 0.02436
     - 0.02552
     - 0.02325
     - 0.02667
     - 0.024
     - 0.02541
   * - ramp.start8
     - 
     - 0.02125
     - 0.02229
     - 0.02032
     - 0.02327
     - 0.02093
     - 0.02219
   * - ramp.stop0
     - 
     - 0.06747
     - 0.06853
     - 0.06317
     - 0.07231
     - 0.0663
     - 0.06745
   * - ramp.stop15
     - 
     - 0.09279
     - 0.09388
     - 0.08642
     - 0.09943
     - 0.09118
     - 0.09251
   * - ramp.stop8
     - 
     - 0.08097
     - 0.08203
     - 0.07555
     - 0.08677
     - 0.07956
     - 0.08082
   * - ramp.trim_high_pct
     - 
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
   * - ramp.trim_step_max_pct
     - at most 2.2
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
   * - sampler.g_min_ramp_us
     - 
     - 540
     - 324.1
     - 519
     - 109.7
     - 319.7
     - 176.9
   * - sampler.g_min_us
     - 
     - 555.8
     - 325.5
     - 520.6
     - 41.08
     - 259.3
     - 128.5
   * - sampler.settle_error_mv
     - -0.3 to 0.3
     - -0.0002
     - -0.0644
     - -0.0314
     - -0.0002
     - -0.0001
     - -0.0031
   * - sampler.vbp
     - 
     - 0.576
     - 0.5759
     - 0.5759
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
   * - sampler_leak.leak_avg
     - 
     - 1.911e-13
     - 1.58e-10
     - 1.85e-10
     - 3.648e-16
     - 3.648e-16
     - 4.665e-12
   * - sampler_leak.leak_na
     - at most 1
     - 0.0001911
     - 0.158
     - 0.185
     - 3.647e-07
     - 3.648e-07
     - 0.004665
   * - sampler_leak.leak_start
     - 
     - -4.603e-12
     - -2.818e-09
     - -3.276e-09
     - -1.008e-14
     - -1.009e-14
     - -9.753e-11
   * - sampler_leak.leak_start_na
     - 
     - -0.004603
     - -2.818
     - -3.276
     - -1.008e-05
     - -1.009e-05
     - -0.09753
   * - sampler_leak.vmid
     - 
     - 0.4547
     - 0.2701
     - 0.3671
     - 0.5141
     - 0.5242
     - 0.3311
