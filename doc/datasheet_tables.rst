.. Written by doc/datasheet.py (make datasheet). Edits are lost when it runs again.

.. |results-run| replace:: signoff run at commit bd25530
.. |curves-run| replace:: signoff sim benches/curves.toml at commit c07ee8f
.. |thd100_g0-typ| replace:: -79.81 dB
.. |thd100_baseline-typ| replace:: -21.04 dB

Rows of ``signoff/preamp.toml`` from ``/work/ci3/build/signoff/preamp/spec/values.csv``. The cells ota, cmfb, prtrack and pr_baseline were simulated from their extracted layouts and the cell capbank from its schematic.

.. list-table:: ``signoff/preamp.toml``, signoff run at commit bd25530
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Unit
   * - thd100_g0
     - at most -60
     - extracted, schematic capbank
     - -79.81
     - -76.79
     - -90.52
     - -83.9
     - dB
   * - thd100_stretch
     - at most -70 (stretch)
     - extracted, schematic capbank
     - -79.81
     - -76.79
     - -90.52
     - -83.9
     - dB
   * - thd1k_g0
     - at most -66
     - extracted, schematic capbank
     - -95.84
     - -92.62
     - -92.75
     - -100.5
     - dB
   * - thd1k_g15p6
     - at most -66
     - extracted, schematic capbank
     - -94.57
     - -91.53
     - -90.78
     - -98.7
     - dB
   * - noise_g15p6
     - at most 10
     - extracted, schematic capbank
     - 8.066
     - 7.867
     - 9.093
     - 9.114
     - uVrms
   * - noise_stretch
     - at most 6 (stretch)
     - extracted, schematic capbank
     - 8.066
     - 7.867
     - 9.093
     - 9.114
     - uVrms
   * - gain_g0
     - -0.3 to 0.3
     - extracted, schematic capbank
     - -0.003035
     - -0.00129
     - -0.001554
     - -0.008109
     - dB
   * - gain_g3p5
     - 3.2218 to 3.8218
     - extracted, schematic capbank
     - 3.522
     - 3.524
     - 3.523
     - 3.517
     - dB
   * - gain_g6
     - 5.7206 to 6.3206
     - extracted, schematic capbank
     - 6.025
     - 6.026
     - 6.025
     - 6.019
     - dB
   * - gain_g15p6
     - 15.263 to 15.863
     - extracted, schematic capbank
     - 15.59
     - 15.6
     - 15.59
     - 15.59
     - dB
   * - hp_g0
     - 20 to 80
     - extracted, schematic capbank
     - 40.3
     - 36.05
     - 31.14
     - 46.93
     - Hz
   * - hp_g3p5
     - 20 to 80
     - extracted, schematic capbank
     - 40.23
     - 35.8
     - 31.07
     - 46.77
     - Hz
   * - hp_g6
     - 20 to 80
     - extracted, schematic capbank
     - 39.99
     - 35.4
     - 30.84
     - 46.53
     - Hz
   * - hp_g15p6
     - 20 to 80
     - extracted, schematic capbank
     - 39.15
     - 33.85
     - 29.92
     - 45.77
     - Hz
   * - hp_g0_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 37.85 to 42.3 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g3p5_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 38.62 to 42.42 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g6_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 37.04 to 41.01 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g15p6_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 36.52 to 42.02 (20 samples)
     -
     -
     -
     - Hz
   * - bw_g15p6
     - at least 200
     - extracted, schematic capbank
     - 436.7
     - 425.2
     - 335.4
     - 441.4
     - kHz
   * - power
     - at most 200
     - extracted, schematic capbank
     - 88.11
     -
     -
     -
     - uW
   * - thd100_baseline
     - printed (stretch)
     - extracted, schematic capbank
     - -21.04
     -
     -
     -
     - dB
   * - model_thd100
     - at most 3
     - model
     - 0.1094
     - 0.07886
     - 0.8025
     - 0.06635
     - dB
   * - function_typ
     - at most 0.5
     - extracted, schematic capbank
     - 0.03062
     -
     -
     -
     - dB
   * - function
     - at most 0.5
     - extracted, schematic capbank
     - 0.03062
     - 0.03259
     - 0.02795
     - 0.02186
     - dB
   * - output_cm
     - 0.4 to 0.5
     - extracted, schematic capbank
     - 0.439
     - 0.4172
     - 0.4171
     - 0.4826
     - V
   * - stability_diff
     - at most 10
     - extracted, schematic capbank
     - 0.5861
     - 0.513
     - 0.4323
     - 0.7014
     - \%
   * - stability_cm
     - at most 10
     - extracted, schematic capbank
     - 0.04596 to 0.2584
     - 0.04001 to 0.2538
     - 0.5271 to 0.7205
     - 0.1135 to 0.2571
     - \%
   * - startup
     - at most 100
     - extracted, schematic capbank
     - 2.444
     - 0.1034
     - 0.09308
     - 15.18
     - ms
   * - prtrack_loop
     - at most 10
     - extracted
     - 2.341
     - 1.832
     - 1.941
     - 4.991
     - \%
   * - prtrack_saturation
     - at least 4
     - extracted
     - 7.507 to 7.822
     - 4.374 to 6.318
     - 4.985 to 6.582
     - 4.602 to 4.643
     - UT
   * - prtrack_legs
     - at most 6.6
     - extracted
     - 9.85e+04
     - 8.143e+04
     - 7.131e+04
     - 1.058e+05
     - fC
   * - prtrack_legs_overshoot
     - printed (stretch)
     - extracted
     - 688.6
     - 696.2
     - 654.1
     - 694.5
     - mV
   * - bbm_gap
     - at least 5
     - extracted, schematic capbank
     - 61.55
     - 75.44
     - 75.98
     - 49.15
     - ns
   * - cross_delay_min
     - at least 0.1
     - extracted, schematic capbank
     - 0.5305
     - 0.6469
     - 0.7382
     - 0.4309
     - us
   * - cross_delay_max
     - at most 2
     - extracted, schematic capbank
     - 0.5305
     - 0.647
     - 0.7383
     - 0.431
     - us
   * - cross_after_join
     - at least 0
     - extracted, schematic capbank
     - 348.4
     - 424.6
     - 514.3
     - 283.8
     - ns
   * - ron_b
     - at most 520
     - extracted, schematic capbank
     - 227.9
     - 416.7
     - 354.9
     - 145.7
     - ohm
   * - ron_c
     - at most 350
     - extracted, schematic capbank
     - 148.6
     - 275.3
     - 233.1
     - 93.83
     - ohm
   * - ron_c_aim
     - at most 200 (stretch)
     - extracted, schematic capbank
     - 148.6
     - 275.3
     - 233.1
     - 93.83
     - ohm
   * - sum_gate_current
     - printed (stretch)
     - extracted, schematic capbank
     - 56.71
     - 8.209
     - 9.93
     - 528.5
     - pA
   * - park_leak_low
     - printed (stretch)
     - extracted, schematic capbank
     - 2.569
     - 0.291
     - 2.047
     - 31.73
     - pA
   * - park_leak_high
     - printed (stretch)
     - extracted, schematic capbank
     - 2.569
     - 0.291
     - 2.047
     - 31.73
     - pA
   * - park_leak_diff
     - printed (stretch)
     - extracted, schematic capbank
     - 4e-05
     - 0
     - 2e-05
     - 0.0048
     - pA
   * - park_leak_diff_mismatch
     - printed (stretch)
     - extracted, schematic capbank
     -
     -
     -
     - 0.5999 to 1.457 (5 samples)
     - pA
   * - gainseq_failures
     - at most 0
     - RTL
     - 0
     -
     -
     -
     -
   * - gainseq_cycles
     - at least 20000
     - RTL
     - 4e+04
     -
     -
     -
     -
   * - gainseq_reset
     - at most 0
     - RTL
     - 0
     -
     -
     -
     -
   * - gainseq_setup_slow
     - at least 0
     - routed layout
     - 798.3
     -
     -
     -
     - ns
   * - gainseq_hold_slow
     - at least 0
     - routed layout
     - 0.3661
     -
     -
     -
     - ns
   * - gainseq_setup_fast
     - at least 0
     - routed layout
     - 799.2
     -
     -
     -
     - ns
   * - gainseq_hold_fast
     - at least 0
     - routed layout
     - 0.1213
     -
     -
     -
     - ns
   * - gainseq_route_drc
     - at most 0
     - routed layout
     - 0
     -
     -
     -
     -
   * - ota_gain
     - at least 64
     - extracted
     - 68.52
     - 69.16
     - 66.16
     - 66.73
     - dB
   * - booster_pm
     - at least 45
     - extracted, schematic capbank
     - 56.87 to 57.49
     - 56.94 to 57.56
     - 58.06 to 58.68
     - 57.56 to 58.17
     - deg
   * - output_cm_rest
     - 0.4 to 0.5
     - extracted, schematic capbank
     - 0.4365 to 0.441 (20 samples)
     -
     -
     -
     - V
   * - psrr_217
     - printed (stretch)
     - extracted, schematic capbank
     - 55.64 to 78.49 (20 samples)
     -
     -
     -
     - dB
   * - psrr_1k
     - printed (stretch)
     - extracted, schematic capbank
     - 68.84 to 86.4 (20 samples)
     -
     -
     -
     - dB
   * - model_thd100_db
     - printed (stretch)
     - model
     - -79.92
     - -76.87
     - -91.3
     - -83.85
     - dB
   * - model_sndr_peak
     - printed (stretch)
     - model
     - 61.43 to 61.88
     - 61.29 to 61.88
     - 61.64 to 61.89
     - 61.53 to 61.88
     - dB
   * - model_dynamic_range
     - printed (stretch)
     - model
     - 62.18 to 62.39
     - 62.19 to 62.39
     - 62.11 to 62.39
     - 62.11 to 62.39
     - dB

Rows of ``signoff/crossed.toml`` from ``/work/ci3/build/signoff/crossed/spec/values.csv``. The cells ota, cmfb, prtrack and pr_baseline were simulated from their extracted layouts and the cell capbank from its schematic.

.. list-table:: ``signoff/crossed.toml``, signoff run at commit bd25530
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - sf_low_hot
     - ff_low_hot
     - sf_high_cold
     - ss_high_cold
     - Unit
   * - noise_g15p6
     - at most 10
     - extracted, schematic capbank
     - 9.182
     - 9.329
     - 7.613
     - 7.758
     - uVrms
   * - prtrack_saturation
     - at least 4
     - extracted
     - 4.527 to 6.324
     - 4.458 to 4.492
     - 6.669 to 6.871
     - 8.519 to 8.866
     - UT
   * - booster_pm
     - at least 45
     - extracted, schematic capbank
     - 58.06 to 58.69
     - 57.64 to 58.25
     - 56.77 to 57.37
     - 56.9 to 57.51
     - deg
   * - output_cm_rest
     - 0.4 to 0.5
     - no figure
     -
     -
     -
     -
     - V

Rows of ``signoff/ota.toml`` from ``/work/ci3/build/signoff/ota/spec/values.csv``. The cell ota was simulated from its extracted layout.

.. list-table:: ``signoff/ota.toml``, signoff run at commit bd25530
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Unit
   * - ota_gain
     - at least 64
     - extracted
     - 68.55
     - 69.19
     - 66.19
     - 66.75
     - dB

Rows of ``signoff/cmfb.toml`` from ``/work/ci3/build/signoff/cmfb/spec/values.csv``. The cell cmfb was simulated from its extracted layout.

.. list-table:: ``signoff/cmfb.toml``, signoff run at commit bd25530
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Unit
   * - cmfb_error
     - -2 to 2
     - extracted
     - -0.07323
     - 0.03189
     - -0.09392
     - -0.4218
     - mV

Rows of ``signoff/prtrack.toml`` from ``/work/ci3/build/signoff/prtrack/spec/values.csv``. The cell prtrack was simulated from its extracted layout.

.. list-table:: ``signoff/prtrack.toml``, signoff run at commit bd25530
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - Unit
   * - prtrack_saturation
     - at least 4
     - extracted
     - 7.507 to 7.822
     - 4.374 to 6.318
     - 4.985 to 6.582
     - 4.602 to 4.643
     - UT

Rows of ``signoff/pr_baseline.toml`` from ``/work/ci3/build/signoff/pr_baseline/spec/values.csv``. The cell pr_baseline was simulated from its extracted layout.

.. list-table:: ``signoff/pr_baseline.toml``, signoff run at commit bd25530
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - typ
     - Unit
   * - pr_baseline_r
     - 33 to 55
     - extracted
     - 43.81
     - MOhm

.. list-table:: Corners of the runs
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
     - Configurations
   * - typ
     - tt
     - 1.2
     - 27
     - typ
     - typ
     - ``preamp``, ``ota``, ``cmfb``, ``prtrack``, ``pr_baseline``
   * - slow_cold
     - ss
     - 1.14
     - 0
     - wcs
     - wcs
     - ``preamp``, ``ota``, ``cmfb``, ``prtrack``
   * - slow_hot
     - ss
     - 1.14
     - 70
     - wcs
     - wcs
     - ``preamp``, ``ota``, ``cmfb``, ``prtrack``
   * - fast_hot
     - ff
     - 1.32
     - 70
     - bcs
     - bcs
     - ``preamp``, ``ota``, ``cmfb``, ``prtrack``
   * - sf_low_hot
     - sf
     - 1.14
     - 70
     - bcs
     - bcs
     - ``crossed``
   * - ff_low_hot
     - ff
     - 1.14
     - 70
     - bcs
     - bcs
     - ``crossed``
   * - sf_high_cold
     - sf
     - 1.32
     - 0
     - wcs
     - wcs
     - ``crossed``
   * - ss_high_cold
     - ss
     - 1.32
     - 0
     - wcs
     - wcs
     - ``crossed``
