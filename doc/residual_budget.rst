Residual budget
===============

The residual offset is what the compensation leaves of the load stage's own offset, referred to the
input at STROBE. We measure its terms with design/residual_budget.py (``make budget``), which uses the
residual bench's own searches:

- **Systematic terms** come from a run without mismatch, once on the schematic and once with the extracted
  core.
- **Random terms** come from a threshold step of 2 mV on one side of each matched group (the splitter, the
  folded sources, the PMOS and NMOS cascodes, the mirror, the aux pair and the latch's followers). Each
  sensitivity is multiplied by the kit's threshold sigma for that group's devices, which the script
  measures from 100 instances of each geometry on the kit's tt mismatch section, and by the square root
  of 2 for the two sides. The sensitivities need the schematic's device names, so they are taken on the
  schematic.
- **Probe terms** are read off the schematic's transient at the root of each search: r = gm_aux / gm_in,
  VOFF's step when COMP falls, the share of the two hold capacitors at SEL, VOFF's drift over the
  comparison, VREF's move from COMP falling to STROBE, VY's move in the first tenth of a cycle after SEL,
  and the selected pair's share of the tail current.

Every term is given for bit 0, and for bit 1 after bit 0 at each rail, at tt and at ff, 85 C, 1.62 V (the
crossing where the first cut was worst), in both ranges.

The tables come from one run of ``make budget`` on commit 410f185 with the fix of commit db388e8 that frees
each circuit after its run. Random terms are the magnitude of one sigma.

.. list-table:: tt, LP range, mV at the input (groups as one sigma)
   :header-rows: 1

   * - Term
     - Bit 0
     - Bit 1 after the upper rail
     - Bit 1 after the lower rail
   * - systematic, schematic
     - -0.073
     - -0.029
     - -0.029
   * - systematic, extracted
     - 0.166
     - 0.166
     - 0.166
   * - splitter
     - 0.036
     - 0.036
     - 0.036
   * - folded sources
     - 0.028
     - 0.007
     - 0.007
   * - pmos cascodes
     - 0.036
     - 0.034
     - 0.034
   * - nmos cascodes
     - 0.000
     - 0.000
     - 0.000
   * - mirror
     - 0.077
     - 0.054
     - 0.054
   * - aux pair
     - 0.007
     - 0.002
     - 0.002
   * - followers
     - 0.000
     - 0.000
     - 0.000
   * - random, root sum of squares
     - 0.097
     - 0.074
     - 0.074
   * - r = gm_aux / gm_in
     - 0.201
     - 0.201
     - 0.201
   * - VOFF step when COMP falls (mV on VOFF)
     - -0.096
     - -0.097
     - -0.097
   * - VOFF change at the share (mV on VOFF)
     - 0.262
     - 0.185
     - 0.185
   * - VOFF drift over the comparison (mV on VOFF)
     - 0.154
     - 0.052
     - 0.052
   * - VREF move, COMP falling to STROBE (mV)
     - -0.003
     - -0.001
     - -0.001
   * - VY move in the first tenth of a cycle after SEL (mV)
     - 2.0
     - 0.8
     - 0.8
   * - selected pair's share of the tail (%)
     - 99.95
     - 
     - 

.. list-table:: tt, fast range, mV at the input (groups as one sigma)
   :header-rows: 1

   * - Term
     - Bit 0
     - Bit 1 after the upper rail
     - Bit 1 after the lower rail
   * - systematic, schematic
     - -0.016
     - 0.001
     - -0.003
   * - systematic, extracted
     - 0.216
     - 0.250
     - 0.239
   * - splitter
     - 0.014
     - 0.015
     - 0.015
   * - folded sources
     - 0.001
     - 0.001
     - 0.001
   * - pmos cascodes
     - 0.035
     - 0.035
     - 0.034
   * - nmos cascodes
     - 0.000
     - 0.001
     - 0.000
   * - mirror
     - 0.013
     - 0.013
     - 0.013
   * - aux pair
     - 0.000
     - 0.000
     - 0.000
   * - followers
     - 0.000
     - 0.000
     - 0.000
   * - random, root sum of squares
     - 0.039
     - 0.041
     - 0.039
   * - r = gm_aux / gm_in
     - 0.238
     - 0.238
     - 0.238
   * - VOFF step when COMP falls (mV on VOFF)
     - -0.089
     - -0.089
     - -0.089
   * - VOFF change at the share (mV on VOFF)
     - 0.157
     - 0.079
     - 0.095
   * - VOFF drift over the comparison (mV on VOFF)
     - 0.001
     - 0.000
     - 0.000
   * - VREF move, COMP falling to STROBE (mV)
     - 0.000
     - -0.003
     - -0.002
   * - VY move in the first tenth of a cycle after SEL (mV)
     - 37.1
     - 36.9
     - 36.9
   * - selected pair's share of the tail (%)
     - 99.99
     - 
     - 

.. list-table:: ff, 85 C, 1.62 V, LP range, mV at the input (groups as one sigma)
   :header-rows: 1

   * - Term
     - Bit 0
     - Bit 1 after the upper rail
     - Bit 1 after the lower rail
   * - systematic, schematic
     - -0.005
     - 0.071
     - 0.071
   * - systematic, extracted
     - 0.164
     - 0.234
     - 0.234
   * - splitter
     - 0.046
     - 0.046
     - 0.046
   * - folded sources
     - 0.032
     - 0.010
     - 0.010
   * - pmos cascodes
     - 0.049
     - 0.049
     - 0.049
   * - nmos cascodes
     - 0.000
     - 0.000
     - 0.000
   * - mirror
     - 0.107
     - 0.084
     - 0.084
   * - aux pair
     - 0.008
     - 0.003
     - 0.003
   * - followers
     - 0.000
     - 0.000
     - 0.000
   * - random, root sum of squares
     - 0.131
     - 0.108
     - 0.108
   * - r = gm_aux / gm_in
     - 0.203
     - 0.203
     - 0.203
   * - VOFF step when COMP falls (mV on VOFF)
     - -0.269
     - -0.271
     - -0.271
   * - VOFF change at the share (mV on VOFF)
     - 0.264
     - 0.117
     - 0.117
   * - VOFF drift over the comparison (mV on VOFF)
     - 0.139
     - -0.008
     - -0.008
   * - VREF move, COMP falling to STROBE (mV)
     - -0.005
     - -0.001
     - -0.001
   * - VY move in the first tenth of a cycle after SEL (mV)
     - -0.2
     - -1.8
     - -1.7
   * - selected pair's share of the tail (%)
     - 100.00
     - 
     - 

.. list-table:: ff, 85 C, 1.62 V, fast range, mV at the input (groups as one sigma)
   :header-rows: 1

   * - Term
     - Bit 0
     - Bit 1 after the upper rail
     - Bit 1 after the lower rail
   * - systematic, schematic
     - 0.044
     - 0.072
     - 0.066
   * - systematic, extracted
     - 0.251
     - 0.296
     - 0.283
   * - splitter
     - 0.015
     - 0.016
     - 0.016
   * - folded sources
     - 0.001
     - 0.001
     - 0.001
   * - pmos cascodes
     - 0.047
     - 0.047
     - 0.047
   * - nmos cascodes
     - 0.000
     - 0.000
     - 0.000
   * - mirror
     - 0.018
     - 0.018
     - 0.017
   * - aux pair
     - 0.000
     - 0.000
     - 0.000
   * - followers
     - 0.000
     - 0.000
     - 0.000
   * - random, root sum of squares
     - 0.052
     - 0.053
     - 0.052
   * - r = gm_aux / gm_in
     - 0.228
     - 0.228
     - 0.228
   * - VOFF step when COMP falls (mV on VOFF)
     - -0.248
     - -0.248
     - -0.248
   * - VOFF change at the share (mV on VOFF)
     - 0.138
     - 0.011
     - 0.039
   * - VOFF drift over the comparison (mV on VOFF)
     - -0.007
     - -0.008
     - -0.008
   * - VREF move, COMP falling to STROBE (mV)
     - -0.001
     - -0.004
     - -0.003
   * - VY move in the first tenth of a cycle after SEL (mV)
     - 32.1
     - 31.8
     - 31.9
   * - selected pair's share of the tail (%)
     - 100.00
     - 
     -

What each change did
--------------------

The script was run after each change of the core, on the working netlist of that step, at tt. The first
three runs were made on netlists that were not committed, and read VY - VOFF with ngspice's 'meas find at'
under trapezoidal integration, which the last run replaced by interpolation between the points around STROBE
and by gear. Their figures compare only roughly with the last row.

.. list-table:: Budget runs at tt (mV at the input)
   :header-rows: 1

   * - Step
     - Splitter, LP
     - Splitter, fast
     - Systematic, fast, bit 0
     - VY after SEL, fast
     - Tail share, fast
   * - first cut with VRST (fast range only)
     - not run
     - 0.141
     - -0.293
     - 570 mV
     - 95.1%
   * - splitter isolated by source switches, T hold gate
     - 0.436
     - 0.113
     - 0.191
     - 84 mV
     - 99.7%
   * - splitter averaged on two hold capacitors, LP cascodes 4/8
     - 0.037
     - 0.013
     - 0.077
     - 71 mV
     - 99.7%
   * - outer hold switch on the slow COMP, full dummies, final
     - 0.037
     - 0.014
     - -0.016 (0.216 extracted)
     - 37 mV
     - 99.99%

- The isolated splitter removed the handover (DR15). The pair now takes its whole current at SEL.
- The two-half compensation removed the splitter's split error (DR14), in both ranges.
- The PMOS cascodes set X1 - X2, which the short pair's DIBL turns into an offset that the long splitter
  does not share. The LP unit grew from 1/2 to 4/8, which took that term from 0.162 to 0.034 mV in LP.
- The extracted core adds 0.16 to 0.30 mV to the systematic term. The hold step on VOFF grows from -0.12 to
  -0.32 mV at tt in the hold bench, and VY couples 0.6 fF into VOFF. The rest of the difference is not
  traced yet.
- r stays near 0.2 (DR19). The half with both capacitors has two LP cycles in the first bit, and needs
  five time constants there, which r = 0.06 would stretch to 48 us against 61 us.

Expected worst case
-------------------

The worst systematic term is 0.30 mV (ff, 85 C, 1.62 V, fast, extracted) and the largest random sum is
0.13 mV sigma (same crossing, LP), so three sigma lands near 0.7 mV against the specification's 1 mV. The
CI run in the README gives the measured spread over 120 samples.
