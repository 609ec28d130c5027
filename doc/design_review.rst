Design review
=============

The plan was reviewed against the specification before design work, and a second reading of the revised
plan added one case (DR11). The plan was changed for every finding. The last column names the bench or run
that covers the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the tail dumped to VDD in compensation, each folding branch steps from 1.5 I_T to I_T at SEL.
       A mirror sized for 0.3% match keeps its old current for about 6 us and pulls about 75 fC from VY,
       5 to 7 mV at the input.
     - high
     - A splitter draws I_T/2 from X1 and X2 whenever no pair is selected, so the folding currents never
       change. The mirror is small and fast.
     - residual at every corner, both ranges
   * - DR2
     - One set of core devices for a tenfold current range moves every device's inversion level. Sized for
       LP the fast stack needs about 3.9 V, sized for fast the LP load offset reaches 7 to 12 mV sigma.
     - high
     - Every range-dependent current is ten identical units, nine of them enabled by RNG through their
       gates. No switch sits in VY, VOFF, X1 or X2.
     - residual and loop in both ranges, VY window in both ranges
   * - DR3
     - At 1.62 V the four-device output stack leaves VY too small a window, the PMOS cascode would need a
       gate below ground, and a fixed 0.8 V VCM leaves the tail no headroom at ss_cold.
     - high
     - Cascodes in moderate inversion, VCM from a replica of the pair device, VREF in the window's centre.
     - ``make window`` (VY window and tail voltage at 1.62 V, -40 C and 85 C), residual at ss_cold
   * - DR4
     - A block deck with a different netlist draws other mismatch for the same seed, so two decks would
       compare different samples.
     - high
     - Straight and crossed residual decks and the key bench's typical rerun use one netlist in one
       order. Each bench prints the drawn threshold difference from both decks and fails when they differ.
     - residual, key
   * - DR5
     - A bias wait before the first LP bit put KEY[0] at 397 us.
     - medium
     - START raises EN together with the first bit's reset, with VY and VOFF preset to VREF.
     - read (bit_time_lp)
   * - DR6
     - Requiring equal keys in both ranges fails 20 to 40% of good reads, because the two residuals
       differ by up to 2 mV.
     - medium
     - read_errors counts DONE, bit resolution, EN after DONE and repeat-read equality only. The range
       difference is printed as range_diff_bits and judged by no row.
     - read
   * - DR7
     - The StrongARM's input charge moved the 50 fF VY node ten times more than the 1 pF VOFF node.
     - medium
     - Matched source followers on VY and VOFF in puf_latch.
     - latch bench (kickback), residual
   * - DR8
     - A full-cycle LP gap and r = 0.13 doubled the held errors to 0.35 to 0.43 mV.
     - medium
     - C_hold of 1 pF, tails of 50 nA and 500 nA, a half-cycle gap with COMP falling on a falling edge.
     - residual at ff_hot in LP
   * - DR9
     - The key bench printed only multiples of 1/16, which a sampled row treats as mismatch not acting.
     - medium
     - The key bench also prints min_margin_mv, the smallest magnitude of VY - VOFF at STROBE.
     - key
   * - DR10
     - The CI tally left out the typical reruns, the faults and the drawn core, 32 to 38 minutes.
     - medium
     - A secant search instead of bisection, timed benches before the budget is trusted, faults aimed at
       short rows.
     - the CI log's total time
   * - DR11
     - A bias that meets only its 100 us settling limit is still moving when the first LP reset ends at
       61 us. The loop then has 83 us instead of 122 us, and a 15 mV load offset leaves 0.48 mV against
       0.15 mV allocated, on every LP read.
     - medium
     - The bias must settle before the first reset ends, 16 us in the fast range and 61 us in LP, at
       every corner (rows bias_ready_fast and bias_ready_lp). The residual bench runs the first bit from
       EN with the real puf_bias. A start-up boost on VREF and gated fast splitter gates bring the
       settling to 14.9 us and 26.3 us at the worst corner, ss_cold (``signoff sim signoff/puf16.toml
       bias``).
     - bias, residual
