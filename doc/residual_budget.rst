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

The tables come from one run of ``make budget`` (design/residual_budget.py with four jobs) on commit
1825985. Random terms are the magnitude of one sigma.

.. list-table:: tt, LP range, mV at the input (groups as one sigma)
   :header-rows: 1

   * - Term
     - Bit 0
     - Bit 1 after the upper rail
     - Bit 1 after the lower rail
   * - systematic, schematic
     - -0.077
     - -0.029
     - -0.029
   * - systematic, extracted
     - 0.095
     - 0.095
     - 0.095
   * - splitter
     - 0.034
     - 0.034
     - 0.034
   * - folded sources
     - 0.024
     - 0.006
     - 0.006
   * - pmos cascodes
     - 0.034
     - 0.034
     - 0.034
   * - nmos cascodes
     - 0.000
     - 0.000
     - 0.000
   * - mirror
     - 0.070
     - 0.049
     - 0.049
   * - aux pair
     - 0.007
     - 0.002
     - 0.002
   * - followers
     - 0.000
     - 0.000
     - 0.000
   * - random, root sum of squares
     - 0.089
     - 0.069
     - 0.069
   * - r = gm_aux / gm_in
     - 0.201
     - 0.201
     - 0.201
   * - VOFF step when COMP falls (mV on VOFF)
     - -0.096
     - -0.097
     - -0.097
   * - VOFF change at the share (mV on VOFF)
     - 0.270
     - 0.186
     - 0.186
   * - VOFF drift over the comparison (mV on VOFF)
     - 0.161
     - 0.054
     - 0.054
   * - VREF move, COMP falling to STROBE (mV)
     - -0.004
     - -0.001
     - -0.001
   * - VY move in the first tenth of a cycle after SEL (mV)
     - 2.249
     - 0.817
     - 0.819
   * - selected pair's share of the tail (%)
     - 99.954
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
     - 0.002
     - -0.003
   * - systematic, extracted
     - 0.067
     - 0.099
     - 0.089
   * - splitter
     - 0.015
     - 0.016
     - 0.016
   * - folded sources
     - 0.001
     - 0.001
     - 0.001
   * - pmos cascodes
     - 0.033
     - 0.034
     - 0.033
   * - nmos cascodes
     - 0.000
     - 0.001
     - 0.000
   * - mirror
     - 0.014
     - 0.015
     - 0.014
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
     - 0.040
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
     - 0.078
     - 0.099
   * - VOFF drift over the comparison (mV on VOFF)
     - 0.000
     - -0.000
     - 0.000
   * - VREF move, COMP falling to STROBE (mV)
     - 0.000
     - -0.003
     - -0.001
   * - VY move in the first tenth of a cycle after SEL (mV)
     - 38.267
     - 38.074
     - 38.125
   * - selected pair's share of the tail (%)
     - 99.993
     -
     -

.. list-table:: ff, 85 C, 1.62 V, LP range, mV at the input (groups as one sigma)
   :header-rows: 1

   * - Term
     - Bit 0
     - Bit 1 after the upper rail
     - Bit 1 after the lower rail
   * - systematic, schematic
     - -0.003
     - 0.069
     - 0.069
   * - systematic, extracted
     - 0.205
     - 0.213
     - 0.213
   * - splitter
     - 0.040
     - 0.040
     - 0.040
   * - folded sources
     - 0.025
     - 0.008
     - 0.008
   * - pmos cascodes
     - 0.049
     - 0.049
     - 0.049
   * - nmos cascodes
     - 0.000
     - 0.000
     - 0.000
   * - mirror
     - 0.095
     - 0.076
     - 0.076
   * - aux pair
     - 0.007
     - 0.003
     - 0.003
   * - followers
     - 0.000
     - 0.000
     - 0.000
   * - random, root sum of squares
     - 0.117
     - 0.099
     - 0.099
   * - r = gm_aux / gm_in
     - 0.201
     - 0.201
     - 0.201
   * - VOFF step when COMP falls (mV on VOFF)
     - -0.269
     - -0.271
     - -0.271
   * - VOFF change at the share (mV on VOFF)
     - 0.258
     - 0.117
     - 0.117
   * - VOFF drift over the comparison (mV on VOFF)
     - 0.137
     - -0.009
     - -0.009
   * - VREF move, COMP falling to STROBE (mV)
     - -0.005
     - -0.001
     - -0.001
   * - VY move in the first tenth of a cycle after SEL (mV)
     - -0.571
     - -2.233
     - -2.231
   * - selected pair's share of the tail (%)
     - 100.007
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
     - 0.071
     - 0.065
   * - systematic, extracted
     - 0.111
     - 0.156
     - 0.145
   * - splitter
     - 0.016
     - 0.017
     - 0.017
   * - folded sources
     - 0.001
     - 0.001
     - 0.001
   * - pmos cascodes
     - 0.045
     - 0.045
     - 0.045
   * - nmos cascodes
     - 0.000
     - 0.000
     - 0.000
   * - mirror
     - 0.019
     - 0.019
     - 0.019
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
     - 0.052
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
     - 0.014
     - 0.045
   * - VOFF drift over the comparison (mV on VOFF)
     - -0.008
     - -0.008
     - -0.008
   * - VREF move, COMP falling to STROBE (mV)
     - -0.000
     - -0.004
     - -0.002
   * - VY move in the first tenth of a cycle after SEL (mV)
     - 33.414
     - 33.141
     - 33.212
   * - selected pair's share of the tail (%)
     - 99.998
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
   * - outer hold switch on the slow COMP, full dummies
     - 0.037
     - 0.014
     - -0.016 (0.216 extracted)
     - 37 mV
     - 99.99%
   * - matched pairs routed side by side, TAIL parked, commit 1825985
     - 0.034
     - 0.015
     - -0.016 (0.067 extracted)
     - 38 mV
     - 99.99%

- The isolated splitter removed the handover (DR15). The pair now takes its whole current at SEL.
- The two-half compensation removed the splitter's split error (DR14), in both ranges.
- The PMOS cascodes set X1 - X2, which the short pair's DIBL turns into an offset that the long splitter
  does not share. The LP unit grew from 1/2 to 4/8, which took that term from 0.162 to 0.034 mV in LP.
- The extracted core added 0.16 to 0.30 mV to the systematic term. Since its channels carry each matched
  pair side by side between VSS tracks, it adds 0.08 to 0.21 mV. The next section traces what is left.
- r stays near 0.2 (DR19). The half with both capacitors has two LP cycles in the first bit, and needs
  five time constants there, which r = 0.06 would stretch to 48 us against 61 us.

Layout coupling
---------------

design/coupling_budget.py (``make coupling``) repeats the run without mismatch on the extracted core with
the capacitors between two groups of nets left out, so each group's share of the extracted shift is the
change of bit 0. The table comes from one run on commit 1825985 (change of bit 0 in mV at the input).

.. list-table:: Residual without mismatch, bit 0, and its change with capacitors left out
   :header-rows: 1

   * - Capacitors left out
     - tt, LP
     - tt, fast
     - ff_hot, LP
     - ff_hot, fast
   * - none (extracted core, residual)
     - 0.095
     - 0.067
     - 0.212
     - 0.125
   * - every parasitic capacitor
     - -0.171
     - -0.083
     - -0.156
     - -0.058
   * - X1 and X2 (folding)
     - +0.019
     - +0.016
     - -0.093
     - +0.016
   * - splitter
     - -0.007
     - -0.013
     - -0.001
     - -0.013
   * - controls
     - -0.114
     - -0.081
     - -0.091
     - -0.065
   * - VY and HM (output)
     - -0.037
     - -0.027
     - -0.048
     - -0.035
   * - bias lines
     - +0.025
     - -0.014
     - +0.026
     - -0.020
   * - controls to output and hold nodes
     - -0.064
     - -0.047
     - -0.066
     - -0.047
   * - controls to controls
     - -0.079
     - -0.062
     - -0.062
     - -0.048

The control lines make most of the shift. One hold-gate control line to one node at a time
(``coupling_budget.py --by-net --corners ff_hot --ranges 0``, same commit) shows that each complementary
pair cancels on VOFF within 0.01 mV (COMP -0.142 and COMPB +0.151), but not on HM, where COMP, COMPB,
COMPD and COMPDB together add 0.05 mV, nor on VA, where CHOP and CHOPB add 0.02 mV, nor on VY (0.01 mV).
Their edges reach those nodes at different times, and the control-to-control coupling moves the edges.
Shielding HM, VA and VY from the control lines is left to the core's redraw, and the aim of a mean within
+-0.15 mV at every corner stays pending until then.

Expected worst case
-------------------

The worst systematic term is 0.21 mV (ff, 85 C, 1.62 V, LP, extracted) and the largest random sum is
0.12 mV sigma (same crossing and range), so three sigma lands near 0.56 mV against the specification's
1 mV. The CI run in the README gives the measured mean, spread and worst at every corner and range.
