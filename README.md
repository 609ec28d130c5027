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

All figures are from the schematic (kit devices with junction areas and estimated wire loads), through
`signoff run signoff/puf16.toml` unless the run column says otherwise. Worst means the worst corner of
tt, ss_cold and ff_hot in the range named. No layout is drawn yet, so no figure is from an extracted
netlist.

RESULTS_TABLE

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

PENDING_TABLE

Design notes
------------

doc/design_review.rst keeps the findings of the plan's review, with their fixes and the benches that
cover them. doc/failures.rst keeps a short note on each design failure met so far, with its cause and fix.
