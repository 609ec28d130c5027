puf16 datasheet
===============

puf16 is a 16-bit mismatch key for SKY130, a current-mode physically unclonable function meant for an
industrial sensor-node microcontroller. Each key bit is the sign of the threshold mismatch between the two
devices of one minimum-size nfet_01v8 pair (W/L 0.42/0.15). The raw key, before any helper data, is meant
to read the same from 1.62 to 1.98 V and from -40 to 85 C. The fast range serves boot, and the low-power
(LP) range serves periodic re-reads.

How it works
------------

The sixteen pairs share one folded-cascode load. A pair joins the load only while its two drain switches
are closed (SEL[k]), so the macro reads one bit at a time. The pair gates sit on VCM at all times.

Before each bit the load cancels its own offset. VY is first reset to VRST, a copy of VREF, so the reset
does not disturb the auxiliary pair's reference. A linear loop is then closed through the T hold gate, in
which the load drives an auxiliary pair on VOFF, and the correction settles on a 1 pF MIM capacitor
(C_hold). While no pair is selected, a splitter draws half the tail current from each folding node, so
the folding currents do not change when the pair takes over. The compensation runs in two halves:

- In the first half the splitter's halves feed X1 and X2 straight, and the loop settles on C_hold and a
  second 1 pF capacitor together.
- In the second half (CHOP high) the halves are crossed, and the loop settles on C_hold alone.

When SEL closes, the two capacitors share their charge. This averages the two corrections, so the
splitter's own split error cancels. Switches in the splitter's sources and drains isolate it at the same
edge, so its channel charge stays in it and the selected pair takes the whole tail current at once. While
the hold gate is open, its middle node is held at VRST, so VY at a rail cannot leak into VOFF.

The selected pair's mismatch then drives VY away from VOFF for the comparison, and a StrongARM latch
behind matched source followers decides the bit at STROBE. The sequencer (puf_seq) stores it in KEY[k] and
starts the next bit. The bias block (puf_bias) derives both ranges from the IBIAS reference. Every
range-dependent current is built from ten identical units, nine of which are switched on in the fast
range, so each device keeps its current density in both ranges.

Pins
----

.. list-table:: Ports
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IBIAS
     - in
     - 100 nA reference sunk by the macro (90 to 110 nA), flowing before START as given under Timing
   * - CLK
     - in
     - 1 MHz in the fast range, 32.768 kHz in the LP range
   * - RST_N
     - in
     - asynchronous reset, active low
   * - START
     - in
     - a one-cycle pulse starts a read, and RANGE is sampled with it
   * - RANGE
     - in
     - 1 fast, 0 LP
   * - KEY[15:0]
     - out
     - key, valid while DONE is high
   * - DONE
     - out
     - read finished
   * - BUSY
     - out
     - read in progress

The bias is on only while BUSY is high, so between reads the macro draws leakage alone from VDD and sinks
only IBIAS. A START during a read is ignored. RST_N returns every control to its idle level, with EN,
SEL, COMP and STROBE low. Inside the macro, puf_seq drives EN and RNG (bias and range units), SEL[15:0]
(one-hot pair select), SPLIT, CHOP, YRST (VY reset), COMP (hold gate closed) and STROBE (latch), and BIT
returns from the latch.

Timing
------

START raises EN and begins the first bit's reset, during which VOFF is preset to VREF while the bias
starts. The sequencer uses both clock edges. COMP falls on the falling edge half a cycle after the last
compensation cycle, and the gap is the other half of that cycle, so the hold gate always opens half a
cycle before a pair connects. STROBE rises on the falling edge of the last comparison cycle. The rising
edge that ends a comparison samples BIT into KEY[k], drops SEL[k] and STROBE, and starts the next reset.

.. list-table:: Phases of one bit, in clock cycles
   :header-rows: 1
   :widths: 16 36 16 16 16

   * - Phase
     - Controls high
     - Fast, first bit
     - Fast, later bits
     - LP, every bit
   * - reset
     - YRST, SPLIT, and COMP on the first bit
     - 16
     - 1
     - 2 first, 1 later
   * - compensation
     - COMP, SPLIT, CHOP in the second half
     - 24 1/2
     - 12 1/2
     - 4 1/2
   * - gap
     - SPLIT
     - 1/2
     - 1/2
     - 1/2
   * - comparison
     - SEL[k], STROBE in the last half cycle
     - 8
     - 8
     - 2

A fast read therefore takes 49 + 15 x 22 = 379 cycles (379 us). In the LP range the first bit takes 9
cycles (275 us) and each later bit 8 cycles (244 us), so a whole LP read takes 129 cycles (3.94 ms). All
counts are parameters of puf_seq. The results table below gives the measured read and bit times.

IBIAS must flow at all times, or start early enough before START for the IBIAS pin to reach its operating
voltage. The pin sits on a diode stack, and 100 nA charges 1 pF there at only 0.1 V/us, so a pin that is
still charging when EN rises adds that time to the bias settling. The bias settling and bias ready rows
are measured with EN rising 5 us after the supply and IBIAS start, and with 0.5 pF on the IBIAS source
(bias testbench). A reference that is gated by START, or that reaches the pin over a long line or a pad,
needs a longer lead than that.

Results
-------

puf16 is signed off by the configurations puf16 (every row of the specification and our own rows),
puf_core (the drawn core, with DRC, LVS and extraction) and crossings (supply and temperature crossings
that no main corner has). The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C)
and ff_hot (ff, 1.98 V, 85 C, low R and C). Each row is judged at every corner unless it names fewer.

The source column says what was simulated:

- "extracted puf_core" means puf_core from its drawn layout, extracted by Magic with capacitance only, and
  the other analog blocks from their schematics with junction areas and estimated wire loads. Every
  transistor bench of the puf16, puf_core and crossings configurations runs this way.
- "model" rows come from the real-number model's benches, and "model against the extracted core" compares
  it with the transistors.
- The sequencer rows come from logic simulation and from the OpenROAD flow.

The worst value is the one nearest its limit, or furthest outside it. Stretch rows are printed and gate
nothing. A row that is pending stands in the project's pending list with the reason shown.

The bias settling and bias ready rows hold for the IBIAS start given under Timing.

.. include:: results.rst
   :start-after: .. part results
   :end-before: .. part supply

Supply current and energy
-------------------------

The macro's current is the read bench's average of the VDD and IBIAS currents over the first read, at
tt. The sequencer runs in d_cosim there and draws nothing, so its own current is added from the flow's
power report (seq_flow bench), taken at the typical Liberty (1.80 V) with the flow's default switching
activity, at 1 MHz for the fast range and 32.768 kHz for the LP range. The energy per bit is the total
current times VDD times the read time, divided by the 16 bits.

.. include:: results.rst
   :start-after: .. part supply
   :end-before: .. part statistics

Key statistics
--------------

The ones fraction and the flips against tt come from the key bench on transistors (rows ones_fraction and
key_flips above), over 20 mismatch samples of 16 pairs in each range. Uniqueness and the native
instability come from the model over 2000 keys (model_stats bench). The instability counts bits whose
pair offset is below three times the input-referred noise. ngspice has no periodic noise analysis and its
devices are silent in a transient, so that noise is an estimate from .noise of the comparison phase, and
the instability is an estimate too.

.. include:: results.rst
   :start-after: .. part statistics
   :end-before: .. part residual

Residual offset by corner
-------------------------

The residual offset row takes the worst of bit 0 and bit 1 after each rail of every sample. Its mean and
standard deviation over the samples at each corner and range show how much of it is systematic.

.. include:: results.rst
   :start-after: .. part residual
   :end-before: .. part area

Area
----

puf_core is drawn by layout/puf_core.py and passes DRC and LVS. The sequencer's area is the die and cell
area of its OpenROAD flow on sky130hd. puf_bias, the sixteen puf_pair instances and puf_latch are not drawn
yet, so their area is estimated by design/area_estimate.py from their netlists.

.. include:: results.rst
   :start-after: .. part area
   :end-before: .. part end

.. figure:: puf_core_layout.png
   :width: 30%

   Layout of puf_core, with the hold capacitors at the top.

Plots
-----

.. figure:: plots/residual.png

   Residual offset at STROBE of every mismatch sample, by corner and range, with the crossing ff_hot_low.

.. figure:: plots/read.png

   One whole read at tt in the fast range, with the controls, VY and VOFF where the run recorded them, and
   the supply current.

.. figure:: plots/loop.png

   Loop gain T = H/(1-H) of the compensation loop at every corner and range, with the crossover marked.

.. figure:: plots/bias.png

   Bias outputs after EN at the corner where each range settles last, against the 1% band.
