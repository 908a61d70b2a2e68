.. Written by doc/datasheet.py (make datasheet). Edits are lost when it runs again.

.. |results-run| replace:: signoff run at commit 959eced (.ci/run on a fresh clone)
.. |curves-run| replace:: signoff sim benches/curves.toml at commit c07ee8f
.. |thd100_g0-typ| replace:: -79.88 dB
.. |thd100_baseline-typ| replace:: -21.05 dB

Rows of ``signoff/preamp.toml`` from ``../ci-check/build/signoff/preamp/spec/values.csv``. The cells ota, cmfb, prtrack and pr_baseline were simulated from their extracted layouts and the cell capbank from its schematic.

.. list-table:: ``signoff/preamp.toml``, signoff run at commit 959eced (.ci/run on a fresh clone)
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
     - -79.88
     - -77.02
     - -91
     - -83.9
     - dB
   * - thd100_stretch
     - at most -70 (stretch)
     - extracted, schematic capbank
     - -79.88
     - -77.02
     - -91
     - -83.9
     - dB
   * - thd1k_g0
     - at most -66
     - extracted, schematic capbank
     - -97.81
     - -90.22
     - -91
     - -101.3
     - dB
   * - thd1k_g15p6
     - at most -66
     - extracted, schematic capbank
     - -95.21
     - -91.71
     - -90.96
     - -89.3
     - dB
   * - noise_g15p6
     - at most 10
     - extracted, schematic capbank
     - 8.063
     - 7.866
     - 9.089
     - 9.087
     - uVrms
   * - noise_stretch
     - at most 6 (stretch)
     - extracted, schematic capbank
     - 8.063
     - 7.866
     - 9.089
     - 9.087
     - uVrms
   * - gain_g0
     - -0.3 to 0.3
     - extracted, schematic capbank
     - -0.002949
     - -0.00128
     - -0.001531
     - -0.00744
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
     - 15.58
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
     - 33.84
     - 29.92
     - 45.78
     - Hz
   * - hp_g0_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 37.07 to 42.29 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g3p5_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 38.05 to 42.36 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g6_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 36.66 to 41.46 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g15p6_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 36.24 to 42.28 (20 samples)
     -
     -
     -
     - Hz
   * - bw_g15p6
     - at least 200
     - extracted, schematic capbank
     - 443
     - 430.3
     - 339.9
     - 449.4
     - kHz
   * - power
     - at most 200
     - extracted, schematic capbank
     - 88.15
     -
     -
     -
     - uW
   * - thd100_baseline
     - printed (stretch)
     - extracted, schematic capbank
     - -21.05
     -
     -
     -
     - dB
   * - model_thd100
     - at most 3
     - model
     - 0.05193
     - 0.1498
     - 0.3035
     - 0.03637
     - dB
   * - function_typ
     - at most 0.5
     - extracted, schematic capbank
     - 0.0307
     -
     -
     -
     - dB
   * - function
     - at most 0.5
     - extracted, schematic capbank
     - 0.0307
     - 0.03269
     - 0.02804
     - 0.0214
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
     - 0.5863
     - 0.5132
     - 0.4185
     - 0.7024
     - \%
   * - stability_cm
     - at most 10
     - extracted, schematic capbank
     - 0.05025 to 0.2588
     - 0.04367 to 0.2544
     - 0.5298 to 0.7195
     - 0.1164 to 0.2576
     - \%
   * - startup
     - at most 100
     - extracted, schematic capbank
     - 2.708
     - 0.1034
     - 0.09305
     - 16.11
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
     - 73.91
     - 74.43
     - 93.15
     - 74.58
     - ns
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
     - 58.05 to 58.67
     - 57.55 to 58.17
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
     - 71.57 to 91.79 (5 samples)
     -
     -
     -
     - dB
   * - psrr_1k
     - printed (stretch)
     - extracted, schematic capbank
     - 84.64 to 91.74 (5 samples)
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
     - 62.12 to 62.38
     - dB

Rows of ``signoff/crossed.toml`` from ``../ci-check/build/signoff/crossed/spec/values.csv``. The cells ota, cmfb, prtrack and pr_baseline were simulated from their extracted layouts and the cell capbank from its schematic.

.. list-table:: ``signoff/crossed.toml``, signoff run at commit 959eced (.ci/run on a fresh clone)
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
     - 9.178
     - 9.308
     - 7.611
     - 7.757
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
     - 58.06 to 58.68
     - 57.63 to 58.25
     - 56.77 to 57.37
     - 56.9 to 57.51
     - deg
   * - output_cm_rest
     - 0.4 to 0.5
     - extracted, schematic capbank
     -
     -
     - 0.4803 to 0.4851 (20 samples)
     - 0.4804 to 0.4851 (20 samples)
     - V

Rows of ``signoff/ota.toml`` from ``../ci-check/build/signoff/ota/spec/values.csv``. The cell ota was simulated from its extracted layout.

.. list-table:: ``signoff/ota.toml``, signoff run at commit 959eced (.ci/run on a fresh clone)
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

Rows of ``signoff/cmfb.toml`` from ``../ci-check/build/signoff/cmfb/spec/values.csv``. The cell cmfb was simulated from its extracted layout.

.. list-table:: ``signoff/cmfb.toml``, signoff run at commit 959eced (.ci/run on a fresh clone)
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

Rows of ``signoff/prtrack.toml`` from ``../ci-check/build/signoff/prtrack/spec/values.csv``. The cell prtrack was simulated from its extracted layout.

.. list-table:: ``signoff/prtrack.toml``, signoff run at commit 959eced (.ci/run on a fresh clone)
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

Rows of ``signoff/pr_baseline.toml`` from ``../ci-check/build/signoff/pr_baseline/spec/values.csv``. The cell pr_baseline was simulated from its extracted layout.

.. list-table:: ``signoff/pr_baseline.toml``, signoff run at commit 959eced (.ci/run on a fresh clone)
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
