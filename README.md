puf16
=====

puf16 is a 16-bit mismatch-key macro (a current-mode physically unclonable function) for SKY130, built
for an industrial sensor-node microcontroller. Each key bit is the sign of the threshold mismatch of one
minimum-size nfet_01v8 pair. The sixteen pairs are selected one at a time, by switches in their drains,
into one shared folded-cascode load. Before each bit, a linear loop through an auxiliary pair cancels the
load's own offset and holds the correction on a 1 pF MIM capacitor. A StrongARM latch decides the bit, and
a SystemVerilog sequencer runs the read. The raw key is meant to read the same from 1.62 to 1.98 V and
from -40 to 85 C. A fast range serves boot and a low-power (LP) range serves periodic re-reads.

```
 IBIAS --> puf_bias ---- VCM, VREF, VBP, VBPC, VBNC, VBN, VBS ----------------------+
              | tail current into TAIL                                              |
              v                                                                     v
 VCM --> puf_pair x16 --(drain switches, SEL[k])--> X1, X2 --> puf_core --> VY, VOFF --> puf_latch --> BIT
                                                     splitter, folded-cascode load,
                                                     aux pair, hold gate, C_hold, VY reset
 CLK, RST_N, START, RANGE --> puf_seq --> EN, RNG, SEL[15:0], SPLIT, YRST, COMP, STROBE
                              puf_seq <-- BIT, and drives KEY[15:0], DONE, BUSY
```

Results
-------

Every figure below comes from one run, the CI run of commit 53d78cf (`make check` in a clean clone,
which runs `signoff run signoff/puf16.toml`). All are from the schematic, with the kit's devices, their
junction areas and estimated wire loads. No layout is drawn yet, so no figure is from an extracted
netlist. The worst value is taken over tt, ss_cold and ff_hot unless a single corner is named.

| row | limit | figure | where | status |
|---|---|---|---|---|
| residual offset, LP | within +-1 mV | +1.197 mV worst, 6 of 60 outside, sigma 0.52 mV | ff_hot, seed 2 | missed, pending |
| residual offset, fast | within +-1 mV | -1.519 mV worst, 2 of 60 outside, mean -0.46 mV | ff_hot, seed 13 | missed, pending |
| key flips against typical | at most 0.05 | 0.0031 (1 of 320 bits) | ss_cold fast, ff_hot LP | met |
| loop phase margin | at least 50 deg | 82.2 deg fast, 88.9 deg LP | ff_hot | met |
| bias settling, fast | at most 20 us, 16 us before the first reset ends | 14.86 us | ss_cold | met |
| bias settling, LP | at most 100 us, 61 us before the first reset ends | 26.25 us | ss_cold | met |
| read time, fast | at most 500 us | 379.0 us | tt | met |
| bit time, LP | at most 300 us | 274.7 us | tt | met |
| supply current, fast | at most 20 uA | 3.51 uA | tt | met |
| supply current, LP | at most 2 uA | 0.80 uA | tt | met |
| read errors, typical with mismatch | 0 | 0 in 3 seeds, both ranges | tt | met |
| read errors, every corner | 0 | 1 at tt in LP without mismatch, 0 elsewhere | tt LP | missed, pending |
| ones fraction (stretch) | 0.45 to 0.55 | 0.506 LP, 0.500 fast | tt, 20 seeds | met |
| model agreement | at most 0.3 mV | not built | | pending |
| native instability (stretch) | below 1% | not built | | pending |
| sequencer bench, reset test and flow | 0 failures, 0 unknowns, 0 violations, slack at least 0 | not built | | pending |

The residual bench runs the first bit from EN with the real puf_bias, so its figure includes the bias
start-up. The worst VREF leakage shift and drift figures are in doc/failures.rst.

The sequencer is simulated in d_cosim, which draws no current, so the supply currents above leave out
its own current. Its flow's power report is not made yet.

Blocks
------

| block | file | contents |
|---|---|---|
| puf_bias | spice/puf_bias.sp | mirrors from IBIAS, tail sink, VCM and VBS replicas, VREF stacks with a start-up boost, range units, EN power-down |
| puf_pair | spice/puf_pair.sp | one minimum nfet_01v8 pair with pfet drain switches to X1 and X2 |
| puf_core | spice/puf_core.sp | splitter, folded-cascode load, aux pair, hold gate with dummy, 1 pF C_hold, VY reset |
| puf_latch | spice/puf_latch.sp | matched followers on VY and VOFF, StrongARM, NAND SR latch, BIT buffer |
| puf16 | spice/puf16.sp | analog top, instances and wiring only |
| puf_seq | rtl/puf_seq.sv | sequencer and key register, phase counts as parameters |

Device sizes come from gm/ID tables that design/gmid.py makes in ngspice at tt, ss_cold and ff_hot
(written into build/gmid/). design/size.py, design/size_bias.py and design/size_latch.py turn the budgets
into W and L and print the reason for each, and the reason also sits beside each device in the netlist.

Set-up
------

Read a key at typical with mismatch seed 1 in the fast range and print it:

    make key SEED=1

Run the tests and the whole sign-off, as CI does:

    make check

`make window` prints the VY window at 1.62 V at -40 C and 85 C against VREF +- 250 mV.

Tools
-----

- ngspice 45 with d_cosim, and Verilator 5 with ngspice's vlnggen, which builds the sequencer's
  co-simulation library from source
- Python 3 with NumPy and pytest (requirements.txt)
- make and g++
- signoff, the project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list below.

`.ci/run` installs what is missing and runs `make check` with an empty HOME.

Pending
-------

signoff/pending lists every figure not met yet and every part not built yet, and CI prints it. At
present it holds:

| key | reason |
|---|---|
| puf16:spec:residual_offset | 8 of 120 runs outside +-1 mV, open for the mismatch closure |
| puf16:spec:function_corners | bit 0 of a mismatch-free LP read at tt rests on the load's own residual and differs between reads |
| puf16:spec:model_agreement | not built yet (puf_model) |
| puf16:spec:sequencer_bench, sequencer_reset, sequencer_route, sequencer_setup_slack, sequencer_hold_slack | not built yet |
| native_instability | not built yet (stretch row, needs puf_model) |
| puf_model | not built yet |
| puf_core_layout | not built yet |
| fault_model_figure, fault_layout, fault_logic | not built yet |
| latch_ss_cold_margin | StrongARM errors at +-0.2 mV in its own bench at ss_cold with VOFF at VREF - 0.25 V |

The CI run above took 22 minutes on 8 cores, of which the spec check took 1287 s.

Design notes
------------

doc/design_review.rst keeps the findings of the plan's review, with their fixes and the benches that
cover them. doc/failures.rst keeps a short note on each design failure met so far, with its cause and fix.
