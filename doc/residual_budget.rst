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

BUDGET_TABLES

What each change did
--------------------

The script was run after each change of the core, on the working netlist of that step. The first three
steps were not committed on their own. All are at tt, in mV at the input, groups as one sigma.

| step | splitter, LP | splitter, fast | systematic, fast, bit 0 | VY after SEL, fast | tail share, fast |
|---|---|---|---|---|---|
| first cut with VRST (fast range only) | not run | 0.141 | -0.293 | 570 mV | 95.1% |
| splitter isolated by source switches, T hold gate | 0.436 | 0.113 | +0.191 | 84 mV | 99.7% |
| splitter averaged on two hold capacitors, LP cascodes 4/8 | 0.037 | 0.013 | +0.077 | 71 mV | 99.7% |
| outer hold switch on the slow COMP, full dummies (final) | BUDGET_FINAL_SPLITTER_LP | BUDGET_FINAL_SPLITTER_FAST | BUDGET_FINAL_SYSTEMATIC | BUDGET_FINAL_KICK | BUDGET_FINAL_SHARE |

- The isolated splitter removed the handover (DR15). The pair now takes its whole current at SEL.
- The two-half compensation removed the splitter's split error (DR14), in both ranges.
- The PMOS cascodes set X1 - X2, which the short pair's DIBL turns into an offset that the long splitter
  does not share. The LP unit grew from 1/2 to 4/8, which took that term from 0.162 to 0.034 mV in LP.
- r stays near 0.2 (DR19). The half with both capacitors has two LP cycles in the first bit, and needs
  five time constants there.
