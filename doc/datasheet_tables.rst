.. Written by doc/datasheet.py (make datasheet). Edits are lost when it runs again.

.. |results-run| replace:: signoff run at commit fcba287 (.ci/run on a fresh clone)
.. |curves-run| replace:: signoff sim benches/curves.toml at commit c07ee8f
.. |thd100_g0-typ| replace:: -79.83 dB
.. |thd100_baseline-typ| replace:: -21.05 dB

Rows of ``signoff/preamp.toml`` from ``build/signoff/preamp/spec/values.csv``. The cells ota, cmfb, prtrack and pr_baseline were simulated from their extracted layouts and the cell capbank from its schematic.

.. list-table:: ``signoff/preamp.toml``, signoff run at commit fcba287 (.ci/run on a fresh clone)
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
     - -79.83
     - -76.79
     - -90.42
     - -83.71
     - dB
   * - thd100_stretch
     - at most -70 (stretch)
     - extracted, schematic capbank
     - -79.83
     - -76.79
     - -90.42
     - -83.71
     - dB
   * - thd1k_g0
     - at most -66
     - extracted, schematic capbank
     - -95.81
     - -92.73
     - -92.76
     - -100.4
     - dB
   * - thd1k_g15p6
     - at most -66
     - extracted, schematic capbank
     - -94.92
     - -91.64
     - -90.86
     - -98.33
     - dB
   * - noise_g15p6
     - at most 10
     - extracted, schematic capbank
     - 8.078
     - 7.869
     - 9.085
     - 9.214
     - uVrms
   * - noise_stretch
     - at most 6 (stretch)
     - extracted, schematic capbank
     - 8.078
     - 7.869
     - 9.085
     - 9.214
     - uVrms
   * - gain_g0
     - -0.3 to 0.3
     - extracted, schematic capbank
     - -0.002917
     - -0.001287
     - -0.001528
     - -0.007099
     - dB
   * - gain_g3p5
     - 3.2218 to 3.8218
     - extracted, schematic capbank
     - 3.522
     - 3.524
     - 3.523
     - 3.518
     - dB
   * - gain_g6
     - 5.7206 to 6.3206
     - extracted, schematic capbank
     - 6.025
     - 6.026
     - 6.025
     - 6.02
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
     - 46.94
     - Hz
   * - hp_g3p5
     - 20 to 80
     - extracted, schematic capbank
     - 40.23
     - 35.8
     - 31.07
     - 46.78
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
     - 39.14
     - 33.84
     - 29.92
     - 45.74
     - Hz
   * - hp_g0_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 37.47 to 44.11 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g3p5_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 37.72 to 42.43 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g6_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 37.06 to 42.9 (20 samples)
     -
     -
     -
     - Hz
   * - hp_g15p6_mismatch
     - 20 to 80
     - extracted, schematic capbank
     - 34.6 to 45.03 (20 samples)
     -
     -
     -
     - Hz
   * - bw_g15p6
     - at least 200
     - extracted, schematic capbank
     - 446.8
     - 434.7
     - 343.2
     - 453.6
     - kHz
   * - power
     - at most 200
     - extracted, schematic capbank
     - 88.1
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
     - 0.09445
     - 0.07495
     - 0.888
     - 0.126
     - dB
   * - function_typ
     - at most 0.5
     - extracted, schematic capbank
     - 0.03063
     -
     -
     -
     - dB
   * - function
     - at most 0.5
     - extracted, schematic capbank
     - 0.03063
     - 0.03265
     - 0.02805
     - 0.02107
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
     - 0.5135
     - 0.4189
     - 0.702
     - \%
   * - stability_cm
     - at most 10
     - extracted, schematic capbank
     - 0.05149 to 0.2591
     - 0.04494 to 0.2557
     - 0.5295 to 0.719
     - 0.117 to 0.2586
     - \%
   * - startup
     - at most 100
     - extracted, schematic capbank
     - 4.665
     - 0.1035
     - 0.09327
     - 19.58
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
     - 56.85 to 57.47
     - 56.92 to 57.53
     - 58.04 to 58.66
     - 57.54 to 58.15
     - deg
   * - output_cm_rest
     - 0.4 to 0.5
     - extracted, schematic capbank
     - 0.4365 to 0.441 (20 samples)
     -
     -
     -
     - V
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
     - 61.42 to 61.88
     - 61.29 to 61.88
     - 61.64 to 61.89
     - 61.52 to 61.88
     - dB
   * - model_dynamic_range
     - printed (stretch)
     - model
     - 62.18 to 62.39
     - 62.19 to 62.39
     - 62.11 to 62.39
     - 62.1 to 62.39
     - dB

Rows of ``signoff/crossed.toml`` from ``build/signoff/crossed/spec/values.csv``. The cells ota, cmfb, prtrack and pr_baseline were simulated from their extracted layouts and the cell capbank from its schematic.

.. list-table:: ``signoff/crossed.toml``, signoff run at commit fcba287 (.ci/run on a fresh clone)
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
     - 9.346
     - 7.622
     - 7.763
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
     - 58.01 to 58.64
     - 57.6 to 58.22
     - 56.75 to 57.36
     - 56.89 to 57.5
     - deg
   * - output_cm_rest
     - 0.4 to 0.5
     - extracted, schematic capbank
     -
     -
     - 0.4803 to 0.4851 (20 samples)
     - 0.4804 to 0.4851 (20 samples)
     - V

Rows of ``signoff/ota.toml`` from ``build/signoff/ota/spec/values.csv``. The cell ota was simulated from its extracted layout.

.. list-table:: ``signoff/ota.toml``, signoff run at commit fcba287 (.ci/run on a fresh clone)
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

Rows of ``signoff/cmfb.toml`` from ``build/signoff/cmfb/spec/values.csv``. The cell cmfb was simulated from its extracted layout.

.. list-table:: ``signoff/cmfb.toml``, signoff run at commit fcba287 (.ci/run on a fresh clone)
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

Rows of ``signoff/prtrack.toml`` from ``build/signoff/prtrack/spec/values.csv``. The cell prtrack was simulated from its extracted layout.

.. list-table:: ``signoff/prtrack.toml``, signoff run at commit fcba287 (.ci/run on a fresh clone)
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

Rows of ``signoff/pr_baseline.toml`` from ``build/signoff/pr_baseline/spec/values.csv``. The cell pr_baseline was simulated from its extracted layout.

.. list-table:: ``signoff/pr_baseline.toml``, signoff run at commit fcba287 (.ci/run on a fresh clone)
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
