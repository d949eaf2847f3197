Crossings
=========

Figures from ``make crossings``, run on 2026-12-25 on revision 4384d7a, on the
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
     - 7.63e+06
     - 2.246e+06
     - 3.071e+06
     - 5.281e+06
     - 7.366e+06
     - 1.719e+06
   * - autozero_loop.crossover_deg
     - 
     - -81.18
     - -78.58
     - -80.14
     - -73.76
     - -80.96
     - -78.28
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
     - 98.82
     - 101.4
     - 99.86
     - 106.2
     - 99.04
     - 101.7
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
     - 9.949e-07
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
     - 0.01458
     - 0.02489
     - 0.08436
     - -0.01177
     - 0.01042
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
     - 115
     - 125
     - 124
   * - midscale.cpu_seconds_per_cycle
     - 
     - 0.6057
     - 0.5604
     - 0.5828
     - 0.642
     - 0.6307
     - 0.5825
   * - noise.att_mid
     - 
     - 0.928
     - 0.9352
     - 0.9385
     - 0.9287
     - 0.9304
     - 0.9374
   * - noise.chain_uv
     - 
     - 33.66
     - 52.64
     - 47.13
     - 42.49
     - 33.75
     - 53.94
   * - noise.gain_mid
     - 
     - 229
     - 118.7
     - 151.1
     - 168.4
     - 264
     - 137.8
   * - noise.ktc_uv
     - 
     - 58.84
     - 74.63
     - 71.04
     - 61.99
     - 58.76
     - 74.54
   * - noise.noise_uv
     - at most 300
     - 67.79
     - 91.32
     - 85.25
     - 75.16
     - 67.77
     - 92.01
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
     - 0.1385
     - 0.7791
     - 0.6943
     - 0.1588
     - 0.09802
     - 0.5991
   * - ramp.ramp_intercept_mv
     - 
     - 1.348
     - 2.38
     - 1.909
     - 2.102
     - 1.393
     - 2.65
   * - ramp.reset_leak_na
     - 
     - 0.0006712
     - 0.5818
     - 0.5818
     - 3.7e-06
     - 3.704e-06
     - 0.01231
   * - ramp.reset_level_mv
     - 
     - 1.506
     - 2.441
     - 1.988
     - 2.235
     - 1.539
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
     - 0.001506
     - 0.002441
     - 0.001988
     - 0.002235
     - 0.001539
     - 0.002727
   * - ramp.slope_code0_error_pct
     - at most -2
     - -13.83
     - -13.58
     - -20.04
     - -8.376
     - -15.41
     - -15.28
   * - ramp.slope_code15_error_pct
     - at least 2
     - 18.47
     - 18.36
     - 9.375
     - 25.97
     - 16.31
     - 16.18
   * - ramp.slope_code8_error_pct
     - 
     - 3.386
     - 3.432
     - -4.374
     - 9.941
     - 1.504
     - 1.5
   * - ramp.slope_mv_cycle
     - 
     - 3.102
     - 3.103
     - 2.869
     - 3.298
     - 3.045
     - 3.045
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
     - 0.01766
     - 0.01857
     - 0.01694
     - 0.01934
     - 0.01739
     - 0.01847
   * - ramp.start15
     - 
     - 0.0243
     - 0.02546
     - 0.02319
     - 0.0266
     - 0.02394
     - 0.02535
   * - ramp.start8
     - 
     - 0.0212
     - 0.02224
     - 0.02027
     - 0.02321
     - 0.02088
     - 0.02214
   * - ramp.stop0
     - 
     - 0.06729
     - 0.06835
     - 0.063
     - 0.07211
     - 0.06612
     - 0.06727
   * - ramp.stop15
     - 
     - 0.09253
     - 0.09363
     - 0.08619
     - 0.09916
     - 0.09093
     - 0.09227
   * - ramp.stop8
     - 
     - 0.08075
     - 0.08181
     - 0.07535
     - 0.08654
     - 0.07935
     - 0.0806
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
