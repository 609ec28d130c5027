Design review
=============

The plan was reviewed against the specification before design work, and a second reading of the revised
plan added one case (DR11). The first cut was then read as netlists and waveforms, with an independent
residual search on seeds that CI does not use, and its revision was read once more (DR12 to DR28). The drawn
core was read in the same way, with held-out seeds and reference currents (DR29 to DR34, DR39, DR40), and
the plan for the whole macro once more (DR35 to DR38). The plan was changed for every finding. The last
column names the bench or run that covers the fix, and a row whose fix is not built yet says so.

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
     - The residual bench parses one deck and searches it twice, once with pairs 0 and 1 as drawn and
       once with each pair's two threshold shifts exchanged (the kit's nfet_01v8 mismatch is delvto alone),
       which stands for crossed drains with the same draws. The key bench's typical rerun uses the same
       netlist in the same order. Each bench prints the threshold differences of both runs and fails when
       they disagree.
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
   * - DR12
     - Only bit 0 was measured. Later bits get a one-cycle reset and 12.5 compensation cycles, and read up
       to 0.26 mV further out than bit 0 at ff_hot.
     - high
     - The residual bench measures bit 0 and bit 1 after bit 0 at each rail, from one transient forked at
       SEL, and its figure is the worst of the three. Later bits now read within 0.1 mV of bit 0 (budget
       runs).
     - residual (offset_bit0_mv, offset_after_high_mv, offset_after_low_mv)
   * - DR13
     - The lvt hold gate leaked 48 nA at ff_hot with VY at the upper rail, so VOFF climbed 145 to 301 mV
       over one fast comparison.
     - high
     - A T switch whose middle node is clamped to VRST while open. VOFF now drifts by at most 0.7 mV over a
       comparison with VY at either rail, and the closed switch measures at most 35.5 kOhm across VREF
       +- 250 mV (CI and crossings runs, extracted core).
     - hold (rows hold_drift and hold_switch_resistance, and hold_drift_hot at ss and ff at 85 C in
       signoff/crossings.toml)
   * - DR14
     - The splitter's split error referred to 0.5 mV sigma at the input in LP.
     - high
     - The compensation runs in two halves, splitter straight and then crossed, and the charge share of a
       second 1 pF capacitor at SEL averages the two corrections. The splitter term is 0.035 mV sigma in LP
       and 0.014 mV in the fast range.
     - budget runs (doc/residual_budget.rst), residual
   * - DR15
     - VY first ran the wrong way by up to 664 mV after SEL in the fast range.
     - medium
     - The cause was the splitter's own charge feeding TAIL after its drain switches opened, so the pair
       started at a third of its current. Source switches now isolate the splitter on both sides at SEL.
     - residual (tail_share_pct), budget runs (vy_kick_mv)
   * - DR16
     - VY's reset to VREF kicked VREF by up to 29 mV, and VREF still moved by 0.35 mV between COMP falling
       and STROBE.
     - medium
     - VY is reset to VRST, a separate copy of VREF. VREF moves by at most 5 uV from COMP falling to
       STROBE of bit 1 after either rail (budget runs at tt and at ff, 85 C, 1.62 V).
     - budget runs (vref_move_mv), benches/vref_kick.py (design bench)
   * - DR17
     - With identical pairs a read is a coin toss, so function_corners could never be met.
     - medium
     - The read bench plants a known key on the 32 pair devices, from 1.5 mV to 60 mV with both signs, and
       read_errors counts every bit that differs from it.
     - read (function_typical, function_corners)
   * - DR18
     - The SR latch powered up at its balance point and drew 69 uA.
     - medium
     - EN clears the latch. The read bench prints the idle current before START, 0.10 uA at tt.
     - read (i_idle_ua)
   * - DR19
     - r = gm_aux / gm_in is 0.21, not 0.06.
     - medium
     - r stays near 0.2. With the two-half compensation the first LP bit has two cycles a half, and the
       half with both capacitors needs 5 time constants, which r = 0.06 would stretch to 48 us against 61
       us. The held errors at r = 0.2 are in the budget: the hold step is at most 0.47 mV on VOFF on the
       schematic.
     - budget runs, hold (hold_step_mv), loop
   * - DR20
     - The residual budget was hand arithmetic.
     - medium
     - design/residual_budget.py (make budget) measures each matched group's sensitivity times the kit's
       sigma and the systematic terms on the schematic and the extracted core.
     - doc/residual_budget.rst
   * - DR21
     - The boost ended inside the first compensation, and the bias figure depended on the time step.
     - high
     - The timer ends the boost at 6.2 to 9.4 us at every corner and crossing, and the bias bench steps at
       2.5 ns around every switching edge and refuses a run that does not.
     - bias (bias_ready_fast, bias_ready_lp), crossings
   * - DR22
     - Without mismatch the fast residual was -0.57 mV at ff, 85 C, 1.62 V, a crossing no CI corner had.
     - high
     - The causes (DR13, DR15) are removed. That crossing is a corner of signoff/crossings.toml with a
       residual row.
     - residual_offset_hot_low in signoff/crossings.toml
   * - DR23
     - The latch's followers starved when VOFF sat low at cold.
     - medium
     - Followers of 16/0.15 at one unit in both ranges keep their sinks saturated at every corner and
       crossing.
     - benches/latch.sp at the crossings (doc/crossings.rst)
   * - DR24
     - Parked drains held at a fixed level would turn every parked pair on.
     - high
     - Parked drains float. The selected pair's share of the tail at STROBE is a row, at least 99%.
     - residual (selected_tail_share)
   * - DR25
     - A splitter sized by area would hold 340 fC or more a side and make the handover worse.
     - high
     - The splitter keeps its size. Its charge stays inside it behind source and drain switches, and its
       mismatch is averaged by the two-half compensation.
     - residual (tail_share_pct), budget runs
   * - DR26
     - Equal preset and compensation for later bits would break the read time.
     - medium
     - Later bits keep one reset cycle and 12 compensation cycles without preset.
     - read (read_time_fast), residual on bit 1
   * - DR27
     - Altering delvto for the planted key would erase the corner's threshold shift.
     - medium
     - Each pair keeps the mean of its drawn delvto and only the difference is set. The read bench prints
       both devices' thresholds beside the VCM replica's.
     - read (vth_pair0_m1_mv, vth_replica_mv)
   * - DR28
     - The revised benches would overrun the CI budget.
     - medium
     - The residual bench loads ngspice as a library and forks a paused transient, so each deck runs bit
       0's start once and each rail's prefix once, and each search starts from the drawn threshold
       difference.
     - the CI log's wall and CPU time, in the README
   * - DR29
     - The model agreed by construction, because V_SPLIT was the same sample's zero-input comparison less
       the model's other terms. Held at its mean, bit 0 would miss by up to 0.31 mV fast and 0.95 mV LP.
     - high
     - Systematic parameters come from a run of the same netlist without mismatch at the corner, which
       the corner's samples share, and each sample's own terms from its block benches. model_agreement
       reads at most 0.050 mV on 20 samples in each range (CI run of commit 65d9a5a), and at most
       0.022 mV on seeds 21 to 23, which were run only after the model was fixed (commit 0eec31b).
     - model (model_agreement), held-out seeds 21 to 23 (doc/model.rst)
   * - DR30
     - With the aux pair swapped, the loop bench's operating point landed at a rail in 3 of 6 runs and no
       margin was measured, so the fault was not caught.
     - high
     - The loop bench drives VOFF through 50 kOhm, searches the drive at which no current flows and
       measures the loop there with the drive taken out. The swapped pair reads -95.3 to -112.2 deg in
       all 6 runs, and without the fault the margins agree with the closed-loop figures within 0.008 deg,
       so no difference needs explaining.
     - loop (loop_phase_margin), fault aux_swapped
   * - DR31
     - TAIL floated down to -0.28 V between reads, and X1 and X2 rose up to 134 mV above VDD at EN's
       fall.
     - medium
     - A switch in puf_bias holds TAIL at VSS while EN is low and for about 1 us after it rises, and the
       VBP and VBPC park switches are slower. TAIL stays within 10.6 mV of VSS between reads and X1 and X2
       within 29.9 mV of VDD (CI run of commit 65d9a5a). The bias lines now park through unit currents and
       the VREF and VRST legs close on ramped gates, but inner nodes of the bias stacks and the core's
       COMPDB still leave the rails by more than 100 mV at EN's edges after three recorded attempts
       (pending, with the figures).
     - read (parked_tail_between_reads, parked_tail_below_vss, parked_x_above_vdd), park (parked_node_above_vdd,
       parked_node_below_vss, every net of the macro over 2 us after each EN edge)
   * - DR32
     - The systematic residual was most of the worst figure: +0.22 mV fast and +0.12 mV LP at tt and up to
       +0.47 mV at ff_hot.
     - medium
     - Without mismatch the schematic's residual is near zero, and the extracted shift is parasitic
       coupling. The core's channels now carry matched pairs side by side between VSS tracks and its trunks
       as a mirrored block, which took 0.10 to 0.15 mV out. What is left comes from the hold gate's
       control lines and from control-to-control coupling that moves their edges, and is removed in the
       core's redraw (not built yet, listed as pending).
     - residual_offset with its mean and spread per corner (make check, doc/results.rst), make coupling
       (doc/residual_budget.rst)
   * - DR33
     - The core's matched groups were not drawn matched, and routing took 36% of its area.
     - medium
     - Not built yet. The core is redrawn in common centroid with dummies, mirror-image routing and a
       shielded VOFF in the next step of the layout, and is listed as pending.
     - planned: a layout report of the matched capacitances, residual_offset on the redrawn core
   * - DR34
     - ``make read`` failed in a fresh clone, and the README said that a seed gives another key in
       ``make key``.
     - medium
     - Every make target builds what it uses, checks SEED, RANGE and FAST while the Makefile is read and
       prints the real error. Seeds 1 and 3 give the same key in both benches, as the README states with the runs.
     - tests/test_make_targets.py, fresh-clone ``make read SEED=3 RANGE=fast``
   * - DR35
     - The revised model would still miss without an operating-point term for the load's X1-X2 balance.
     - high
     - Each sample's operating-point terms (OP0, OP1) come from the loop's balance with the tail in
       the splitter and in a pair set equal, referred to the input through r. The charge share is
       systematic, from the run without mismatch.
     - model (model_agreement), both ranges, bit 0 and the later bits
   * - DR36
     - The planned additions would overrun the CI budget.
     - high
     - Each addition is timed in CI on an idle machine. The model's block benches, the read bench's edge
       steps and the IBIAS cases are in the last run's time (README). The drawn blocks' reads and the mask
       read are not built yet.
     - the CI log's wall and CPU time
   * - DR37
     - A drawn 16-pair array cannot replace the schematic cell puf_pair, and extraction renumbers devices.
     - medium
     - Not built yet. An array cell puf_pairs in schematic and layout, and benches that find each pair's
       devices by their nodes, come with the drawn array.
     - planned: LVS of puf_pairs, the benches on the extracted array
   * - DR38
     - A mask read as planned breaks a read-time row, and its delta window is too narrow.
     - medium
     - Not built yet. The mask mode follows the drawn macro, with a plain pass first.
     - planned: read_time_fast and bit_time_lp with MODE high, the mask rows
   * - DR39
     - The command benches ran libngspice with no compatibility mode, so a seed drew another chip than in
       the deck benches.
     - low
     - Every ngspice the project starts reads the same spinit lines (ngbehavior=hsa, ng_nomodcheck), and a
       library session fails unless ngspice reports the hsa mode. Each command bench prints the mode.
     - tests/test_ngshared.py, the mode line in each command bench's log
   * - DR40
     - At 90 nA, ss_cold, fast range, the bias settled at 17.07 us against the 16 us of bias_ready_fast.
     - medium
     - Each boost unit now has a diode of matching W/L, so the lines keep their level while the boost
       charges them, and the fast range drives the VBN line harder. Over 90 to 110 nA at tt, ss_cold and
       ff_hot the bias settles within 14.22 us fast and 31.06 us LP (CI run of commit 65d9a5a).
     - bias_ready_fast_ibias and bias_ready_lp_ibias in signoff/crossings.toml
   * - DR41
     - The documents gave the bias settling figures without the state of IBIAS at START.
     - low
     - The datasheet and README require IBIAS to flow before START and give the bias bench's start-up.
     - documents only, no circuit change
