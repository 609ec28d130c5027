puf16
=====

puf16 is a 16-bit mismatch-key macro (a current-mode physically unclonable function) for SKY130, built
for an industrial sensor-node microcontroller. Each key bit is the sign of the threshold mismatch of one
minimum-size nfet_01v8 pair. The sixteen pairs are selected one at a time, by switches in their drains,
into one shared folded-cascode load. Before each bit, a linear loop through an auxiliary pair cancels the
load's own offset and holds the correction on a MIM capacitor. A StrongARM latch decides the bit, and a
SystemVerilog sequencer runs the read. The raw key is meant to read the same from 1.62 to 1.98 V and from
-40 to 85 C. A fast range serves boot and a low-power (LP) range serves periodic re-reads.

```
 IBIAS --> puf_bias -- VCM, VREF, VRST, VBP, VBPC, VBNC, VBN, VBS -----------------------+
              | tail current into TAIL                                                    |
              v                                                                           v
 VCM --> puf_pair x16 --(drain switches, SEL[k])--> X1, X2 --> puf_core --> VY, VOFF --> puf_latch --> BIT
                                                     splitter, folded-cascode load,
                                                     aux pair, T hold gate, two hold capacitors
 CLK, RST_N, START, RANGE --> puf_seq --> EN, RNG, SEL[15:0], SPLIT, CHOP, YRST, COMP, STROBE
                              puf_seq <-- BIT, and drives KEY[15:0], DONE, BUSY
```

How the core works
------------------

While no pair is selected, a splitter draws half the tail current from each folding node, so the folding
currents never change at the handover. The compensation runs in two halves. In the first, the splitter's
halves go straight to X1 and X2 and the loop settles on C_hold and a second 1 pF capacitor together. In the
second, the halves are crossed (CHOP high) and the loop settles on C_hold alone. At SEL the two capacitors
share their charge, which averages the two corrections and cancels the splitter's own split error. Source
and drain switches isolate the splitter at SEL, so its channel charge stays in it and the selected pair
takes the whole tail at once.

The hold gate is a T switch. While it is open its middle node is held at VRST, so VY at a rail cannot leak
into VOFF. VY is reset to VRST, a copy of VREF, so the reset never disturbs the aux pair's reference.

Results
-------

Every figure below comes from one run, the CI run of commit 65d9a5a (`bash .ci/run` in a clean clone).
puf_core is simulated from its extracted layout (Magic, capacitance only) in every bench, the other blocks
from their schematics with junction areas. The worst value is taken over tt, ss_cold and ff_hot unless a
single corner is named. doc/results.rst holds every row of that run, and doc/datasheet.rst the datasheet.

| row | limit | figure | where | status |
|---|---|---|---|---|
| residual offset, every bit measured | within +-1 mV | -0.095 to +0.432 mV over 120 samples, worst +0.432 mV | ff_hot LP, sample 10 | met, extracted core |
| residual offset at ff, 85 C, 1.62 V (own row) | within +-1 mV | +0.062 to +0.334 mV over 10 samples | LP, sample 4 | met, extracted core |
| key flips against typical | at most 0.05 | 0 in every sample (320 bits at each corner and range) | ss_cold and ff_hot | met, extracted core |
| loop phase margin | at least 50 deg | 80.1 deg | ff_hot fast | met, extracted core |
| bias settling, fast | at most 20 us, 16 us before the first reset ends | 12.5 us | ss_cold | met |
| bias settling, LP | at most 100 us, 61 us before the first reset ends | 28.2 us | tt | met |
| bias ready at IBIAS 90 and 110 nA (own rows) | 16 us fast, 61 us LP | 14.22 us fast, 31.06 us LP | ss_cold and tt at 90 nA | met |
| read time, fast | at most 500 us | 379.0 us | tt | met |
| bit time, LP | at most 300 us | 274.7 us | tt | met |
| supply current, fast | at most 20 uA | 5.89 uA | tt | met |
| supply current, LP | at most 2 uA | 0.95 uA | tt | met |
| read errors, typical with mismatch, planted key | 0 | 0 in 3 samples, both ranges | tt | met |
| read errors, every corner, planted key | 0 | 0 | every corner, both ranges | met |
| TAIL between reads (own row) | at least -100 mV | -10.6 mV | ss_cold LP | met |
| TAIL below VSS, X1 and X2 above VDD at EN's edges (own rows) | at most 100 mV | 10.6 mV and 29.9 mV | ss_cold | met |
| every node above VDD at EN's edges (own row) | at most 100 mV | 667.9 mV | ss_cold LP | missed, pending |
| every node below VSS at EN's edges (own row) | at most 100 mV | 37.7 V (a floating node of the model) | ff_hot LP | missed, pending |
| hold drift over a comparison (own row) | at most 1 mV | 0.68 mV | ff_hot LP | met |
| hold switch resistance (own row) | at most 100 kOhm | 35.5 kOhm | ss_cold LP | met |
| selected pair's share of the tail (own row) | at least 99% | 99.93% | tt LP, sample 20 | met |
| ones fraction (stretch) | 0.45 to 0.55 | 0.516 | tt, 20 samples | met |
| model agreement | at most 0.3 mV | 0.050 mV, 40 samples | tt LP, sample 20 | met, model against the extracted core |
| native instability (stretch) | below 1% | 0.997% (estimate from .noise) | tt fast | met, stretch |
| sequencer bench, reset test and flow | 0 failures, 0 unknowns, 0 violations, slack at least 0 | 0, 0, 0, setup 97.3 ns, hold 0.19 ns | slow and fast Liberty | met |
| hold-gate charge on C_hold (own row) | within +-0.5 fC | -0.374 fC | tt LP | met, model bench |

The bias rows are measured from EN's rise in the bias bench, 5 us after the supply and IBIAS start, with
0.5 pF on the IBIAS source. They hold only if IBIAS flows at all times, or starts early enough before
START for its pin to reach its operating voltage (puf16 datasheet, Timing).

The residual's mean and spread over the 20 samples of each corner and range, from the same run:

| corner | LP mean | LP standard deviation | LP worst | fast mean | fast standard deviation | fast worst |
|---|---|---|---|---|---|---|
| tt | +0.111 mV | 0.104 mV | +0.306 mV | +0.097 mV | 0.057 mV | +0.202 mV |
| ss_cold | +0.047 mV | 0.080 mV | +0.180 mV | +0.060 mV | 0.089 mV | +0.215 mV |
| ff_hot | +0.237 mV | 0.091 mV | +0.432 mV | +0.169 mV | 0.062 mV | +0.280 mV |
| ff, 85 C, 1.62 V (5 samples) | +0.173 mV | 0.095 mV | +0.334 mV | +0.161 mV | 0.080 mV | +0.243 mV |

The mean stays within +-0.15 mV at tt and ss_cold but not at ff_hot or at ff, 85 C, 1.62 V, and the worst
stays within +-0.35 mV everywhere but ff_hot LP. The rest is layout coupling of the hold gate's control
lines (doc/residual_budget.rst), which the core's redraw is to remove, and it is listed as pending.

The verdicts of that run are puf16 SIGNOFF OPEN (only the two node rows above, both pending, failed),
puf_core SIGNOFF PASS and crossings SIGNOFF PASS. puf_core passes DRC in KLayout and Magic and LVS (161
devices, 97.2 x 335.8 um, 32638 um2 with the tap strips), and its layout fault (a missing via 3 array on the
MIM plates) is caught by LVS. The hold-phase fault (the inner hold pfet on COMP) is caught by the hold switch
resistance row, the missing hold dummy by the hold-gate charge row, and the swapped aux pair by the loop
phase margin in all 6 runs.

The sequencer is simulated in d_cosim, which draws no current, so the supply currents above leave out its
own current. Its flow's power report gives 2.85 uA at 1 MHz and 0.094 uA at 32.768 kHz (typical Liberty,
default activity), which the datasheet adds.

The CI run took 24.0 minutes on 8 idle cores and 174.5 CPU-minutes (1442 s wall, 10059 s user and 411 s
system CPU), against 30 minutes and 200 CPU-minutes.

Blocks
------

| block | file | contents |
|---|---|---|
| puf_bias | spice/puf_bias.sp | mirrors from IBIAS, tail sink, VCM and VBS replicas, VREF and VRST stacks with a timed start-up boost, range units, EN power-down with TAIL parked at VSS |
| puf_pair | spice/puf_pair.sp | one minimum nfet_01v8 pair with pfet drain switches to X1 and X2 |
| puf_core | spice/puf_core.sp, layout/puf_core.py | isolated and chopped splitter, folded-cascode load, aux pair, T hold gate, C_hold and the second hold capacitor, VY reset, parking |
| puf_latch | spice/puf_latch.sp | matched followers on VY and VOFF, StrongARM, NAND SR latch cleared by EN, BIT buffer |
| puf16 | spice/puf16.sp | analog top, instances and wiring only |
| puf_seq | rtl/puf_seq.sv | sequencer and key register, phase counts as parameters |

Device sizes come from gm/ID tables that design/gmid.py makes in ngspice at tt, ss_cold and ff_hot
(written into build/gmid/). design/size.py, design/size_bias.py and design/size_latch.py turn the budgets
into W and L and print the reason for each, and the reason also sits beside each device in the netlist.
layout/puf_core.py draws puf_core from its netlist with gdstk (doc/puf_core_layout.png).

Set-up
------

The project needs, on the PATH or in the system:

- ngspice 45 with d_cosim, and its shared library libngspice.so, which the residual and key benches load
  so that a paused transient can be forked
- Verilator 5 with ngspice's vlnggen, which builds the sequencer's co-simulation library from source
- Icarus Verilog 13 (iverilog, vvp), which runs the model and the sequencer's bench and reset test. The
  bench uses Icarus rather than Verilator because it is four-state and runs the model's reals, $exp and
  $dist_normal as written
- Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME (platform sky130hd), for the sequencer's
  flow (flow/run_flow.py)
- Magic, netgen and KLayout, which signoff uses for extraction, LVS and DRC
- the SKY130 PDK (sky130A) under $PDK_ROOT
- Python 3 with NumPy, pytest and gdstk (`python3 -m pip install -r requirements.txt`)
- make and g++
- signoff, the project's sign-off command. Its last line decides, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list below.

Read one sample's key with the whole macro and the sequencer at tt (mismatch seed 1, fast range):

    make read SEED=1 RANGE=fast

This builds the sequencer's library and the core's layout, extracts it, reads twice and prints:

| output | meaning |
|---|---|
| KEY | the first read's key in hex, bit k from pair k (bit 0 is read first) |
| read time | START to DONE of the first read, in us |
| supply current | average VDD plus IBIAS current over the first read, in uA, without the sequencer, which runs in d_cosim |
| read errors | a missing DONE, an unresolved bit, EN high after DONE, or a second read that differs |

RANGE is fast or lp. Every ngspice run of the project starts in the same compatibility mode (hsa), which
decides the mismatch draw of a seed. A seed gives the same key here and in `make key`: seed 1 read 0xDE6D in
both at commit 15e482e (fast range), and seed 3 read 0x2A97 in both at commit 603ddb0. A seed names one
sample only for the netlists that it was drawn on, so a change of any cell can change its key (seed 1 read
0xF21E before the bias gained its park devices, at commit 98914a0). Runs go to build/read_key/, build/local/ and build/signoff/.

Run the tests and the whole sign-off, as CI does:

    make check

Other design runs, outside CI:

| target | what it runs |
|---|---|
| `make key SEED=1 FAST=1` | the per-pair key bench at tt and its flips against typical |
| `make budget` | the measured residual budget (doc/residual_budget.rst) |
| `make coupling` | the residual without mismatch with groups of extracted capacitors left out (doc/residual_budget.rst) |
| `make crossings` | each block's shortest bench at the crossings outside CI (doc/crossings.rst) |
| `make window` | the VY window and tail headroom at 1.62 V, -40 C and 85 C, one labelled row a case |
| `make layout`, `make extract` | build/gds/puf_core.gds and build/extracted/puf_core.spice |
| `python3 flow/run_flow.py` | the sequencer's stock flow on sky130hd, into build/flow/ |
| `python3 benches/seq_bench.py`, `python3 benches/seq_reset.py` | the sequencer's bench and reset test in Icarus |
| `python3 benches/model.py --corner tt --seed 1 --fast 1` | the model against the transistors' residual for one sample |
| `python3 design/model_sigmas.py --fast FOLDER --lp FOLDER --run "..."` | the block-term sigmas that model_stats draws from, out of the model bench's 20-sample runs (benches/model_sigmas.toml) |

`.ci/run` installs what is missing, runs `make check` with an empty HOME and prints its wall and CPU time.

Pending
-------

signoff/pending lists every figure not met yet and every part not built yet, and CI prints it. At
present it holds:

| key | reason |
|---|---|
| puf16:spec:parked_node_above_vdd | inner nodes of the bias's pfet stacks (DPC1 up to +668 mV) and the core's COMPDB leave VDD by more than 100 mV at EN's edges, after three recorded attempts |
| puf16:spec:parked_node_below_vss | the VREF and VRST legs' inner nodes at EN's rise and DPC1 during the boost fall below VSS, after three recorded attempts |
| systematic_residual | the residual's mean at ff_hot is above the aim of +-0.15 mV; the hold gate's control coupling is left to the core's redraw |
| handover_kick | VY still moves by 38 mV just after SEL in the fast range with the pair at its balance |
| puf_core_matched_layout | the core is not yet drawn in common centroid with mirror-image routing |
| puf_pairs, puf_latch_layout, puf_bias_layout | the pair array, the latch and the bias are not drawn yet, so their locked limit files are included in no configuration |

Design notes
------------

doc/design_review.rst keeps the findings of the plan's reviews, with their fixes and the benches that cover
them. doc/residual_budget.rst holds the measured residual budget, doc/crossings.rst the runs at the
crossings, doc/model.rst the real-number model and how its parameters are measured, doc/datasheet.rst the
datasheet, and doc/failures.rst a short note on each design failure met so far, with its cause and fix.
