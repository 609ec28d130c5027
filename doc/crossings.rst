Crossings
=========

CI runs the corners tt, ss_cold and ff_hot. The specification's ranges also allow the crossings below,
and ``make crossings`` (design/crossings.py) runs each block's shortest bench once at each of them, in
both ranges. The core is the extracted layout, the other blocks are schematics. The residual and key
benches use mismatch seed 1, the others run without mismatch.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold_low
     - ff
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98 V
     - 85 C
     - high
   * - sf_cold_low
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - fs_cold_low
     - fs
     - 1.62 V
     - -40 C
     - typical

Results
-------

The figures come from one ``make crossings`` run on commit e0b0b09. In that run the residual bench
failed at fs_cold_low in LP, because a search that ended on its first point left no slope to pass on.
That case was run again alone after the fix (commit 410f185), and its figure is the rerun's.
Nothing else missed a row.

.. list-table:: Shortest benches at the crossings
   :header-rows: 1

   * - Crossing
     - Range
     - Bias settling (us)
     - Boost ends (us)
     - Loop margin (deg)
     - Hold drift (mV)
     - Hold step (mV)
     - Hold switch (kOhm)
     - Latch errors
     - Latch sink margin (mV)
     - Residual, seed 1 (mV)
     - Key flips, seed 1
   * - ss_hot
     - LP
     - 28.12
     - 8.15
     - 87.3
     - 0.45
     - -0.31
     - 29.0
     - 0
     - 166
     - 0.261
     - 0
   * - ss_hot
     - fast
     - 15.25
     - 8.15
     - 82.7
     - 0.43
     - -0.29
     - 29.4
     - 0
     - 166
     - 0.338
     - 0
   * - ff_cold_low
     - LP
     - 25.99
     - 7.15
     - 86.5
     - 0.57
     - -0.37
     - 18.3
     - 0
     - 191
     - 0.166
     - 0
   * - ff_cold_low
     - fast
     - 13.10
     - 7.15
     - 80.0
     - 0.49
     - -0.34
     - 18.6
     - 0
     - 191
     - 0.243
     - 0
   * - ff_hot_low
     - LP
     - 26.79
     - 6.22
     - 86.3
     - 0.59
     - -0.43
     - 19.5
     - 0
     - 319
     - 0.283
     - 0
   * - ff_hot_low
     - fast
     - 13.52
     - 6.21
     - 80.3
     - 0.49
     - -0.39
     - 19.6
     - 0
     - 319
     - 0.348
     - 0
   * - ss_cold_low_rc
     - LP
     - 25.19
     - 7.78
     - 86.7
     - 0.53
     - -0.32
     - 35.5
     - 0
     - 42
     - 0.141
     - 0
   * - ss_cold_low_rc
     - fast
     - 15.38
     - 7.78
     - 80.0
     - 0.47
     - -0.28
     - 33.6
     - 0
     - 42
     - 0.320
     - 0
   * - ff_hot_high_rc
     - LP
     - 24.80
     - 9.26
     - 86.9
     - 0.56
     - -0.41
     - 11.9
     - 0
     - 499
     - 0.295
     - 0
   * - ff_hot_high_rc
     - fast
     - 13.47
     - 9.25
     - 81.9
     - 0.47
     - -0.40
     - 11.7
     - 0
     - 499
     - 0.393
     - 0
   * - sf_cold_low
     - LP
     - 24.44
     - 8.12
     - 86.5
     - 0.52
     - 0.00
     - 32.8
     - 0
     - 148
     - 0.055
     - 0
   * - sf_cold_low
     - fast
     - 13.62
     - 8.12
     - 80.0
     - 0.45
     - 0.02
     - 33.5
     - 0
     - 148
     - 0.161
     - 0
   * - fs_cold_low
     - LP
     - 25.78
     - 8.32
     - 87.3
     - 0.47
     - -0.50
     - 22.4
     - 0
     - 58
     - 0.232
     - 0
   * - fs_cold_low
     - fast
     - 14.87
     - 8.32
     - 81.7
     - 0.42
     - -0.48
     - 21.7
     - 0
     - 58
     - 0.331
     - 0

Notes
-----

- The fast bias settles in 15.38 us at ss_cold_low_rc against the 16 us of the first fast reset, the
  smallest margin of any row here.
- The latch's sinks stay saturated everywhere. The smallest margin, 42 mV, is at ss with low R and C at
  -40 C, where the first cut's followers starved (DR23).
- ff at 85 C and 1.62 V, where the first cut's fast residual read -0.57 mV without mismatch, is a corner of
  signoff/crossings.toml with five mismatch samples in each range.
- The read bench was not run at the crossings, because one read there costs as much as all the other
  benches of a crossing together.
