Real-number model
=================

model/puf_model.sv models the macro for whole reads and key statistics. It sees the same controls as the
analog top (EN, RNG, SEL, SPLIT, CHOP, YRST, COMP, STROBE) and returns BIT, so puf_seq runs around it
unchanged. Each pair k has an offset P_k, the gate difference that balances it with an ideal load (first
device minus second, close to its threshold difference). At STROBE the model takes

    BIT = 1 when P_k - R_k + n < 0

where R_k is the residual of the load stage at the input and n is a Gaussian noise sample of NOISE_RMS.
A pair whose first device has the higher threshold reads as 0, as in the transistors.

Loop state
----------

The model follows VOFF and the second hold capacitor VA, both measured from the preset level that the
first VY reset leaves on them. While COMP is high and VY is out of its reset, VOFF settles towards the
balance of the tail that is switched in, with time constant TAU_STRAIGHT while VA is joined to it and
TAU_LOOP on C_hold alone. The balances, in volts on VOFF, are

    B_straight = V_AUX + V_LOAD / R_AUX
    B_crossed  = B_straight - 2 V_SPLITTER / R_AUX
    B_k        = (B_straight + B_crossed) / 2 + OP_k / R_AUX

for the splitter straight, the splitter crossed and pair k. The straight half leaves its value on VA when
CHOP rises. When CHOP falls at SEL, the two capacitors share their charge:

    VOFF <- (1 - W_SHARE) VOFF + W_SHARE VA + V_SHARE

With W_SHARE = 0.5 and both halves settled, the split cancels and VOFF lands on the mean of the two
balances. COMP falling adds Q_INJ / C_HOLD to VOFF. From SEL to STROBE the gate leaks I_LEAK_UP or
I_LEAK_DOWN into C_hold, scaled by VY's expected swing (GAIN times the pair's distance from its balance,
up to V_RAIL), so a pair near its balance leaks nothing. A later bit's VY reset moves VOFF by K_RESET
times VY's swing.

Residual
--------

At STROBE the residual of pair k is

    R_k = V_SPLIT + V_LATER - R_AUX (A - VREF_MOVE (t_strobe - t_open)) / t_int + V_KICK / GAIN + V_LATCH / GAIN

where A is the integral of VOFF - B_k from COMP falling (t_open) to STROBE and t_int runs from SEL to
STROBE. V_LATER applies to the later bits only. The held error enters with a minus sign because a higher
VOFF draws more current from X2 through the aux pair, which acts as a negative input. Errors held on
C_hold act from COMP falling, so the integral weights them by the hold time over the integration time.

Parameters
----------

No parameter is taken from the transistor comparison that the model is compared with. The model bench
(benches/model.py, bench ``model``) measures the systematic parameters in a run of the same netlist,
corner and range with MC_MM_SWITCH=0 (the run without mismatch), and each sample's own terms from short
block benches of that sample in its own parsed circuit. In both, pairs 0 and 1 have both devices set to
their mean threshold shift by alter, and the controls are held at DC levels unless a transient is named.

Systematic parameters, from the run without mismatch:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured as
   * - GM_IN (printed)
     - loop open (YRST, COMP and SEL0 high): change of the load current into the VY reset switch for 1 mV
       on pair 0
   * - R_AUX
     - loop closed with pair 0 selected: 1 mV on pair 0 over VOFF's move
   * - TAU_STRAIGHT, TAU_LOOP
     - transient of bit 0 with one splitter half's thresholds raised by 5 mV: the decay of VOFF's distance
       from its value at the end of each half, between a sixth and a third of a half after the reset ends,
       and between a twelfth and a sixth of a half after CHOP rises
   * - W_SHARE
     - the same run: VOFF's move across SEL over VA - VOFF before it, each against the run without the step
   * - V_SHARE
     - VOFF after SEL less (1 - W_SHARE) VOFF + W_SHARE VA before it
   * - GAIN
     - VY - VOFF at STROBE per volt on pair 0, from zero and 0.2 mV
   * - V_KICK
     - VY - VOFF's move over the first tenth of a cycle after SEL
   * - VREF_MOVE
     - VREF's move from COMP falling to STROBE
   * - I_LEAK_UP, I_LEAK_DOWN
     - VOFF's slope from SEL to STROBE with pair 0 sending VY to each rail (30 mV), times C_hold
   * - K_RESET, V_RAIL
     - VOFF's move over bit 1's VY reset against VY's own, and VY's distance from VREF at STROBE
   * - V_SPLIT, V_LATER
     - the run's own residual (VY - VOFF at STROBE over GAIN, for bit 0 and for bit 1 after each rail)
       less what the model computes from the run's other terms

V_SPLIT and V_LATER carry what the model's terms leave out at the corner, such as VOFF's step as the
first reset ends and the chop switch's charge on VA. They are taken from the run without mismatch, which
is never the compared comparison, so the bench agrees with itself only there.

Sample terms, from the sample's block benches:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measured as
   * - V_AUX
     - loop open at the preset (YRST, COMP and SPLIT high): the aux pair's current difference over the gm
       of its VOFF side, in volts on VOFF
   * - V_LOAD
     - the same point: the load current into the VY reset switch over GM_IN, less R_AUX V_AUX
   * - V_SPLITTER
     - loop closed with the splitter straight and crossed: R_AUX times half the difference of the two
       balances of VOFF
   * - OP_0, OP_1
     - loop closed with the tail in pair k, set equal: R_AUX times VOFF's balance less the mean of the
       straight and crossed balances
   * - Q_INJ
     - transient from the crossed balance in which COMP falls: VOFF's step from 20 ns before to 100 ns
       after, times C_HOLD
   * - C_HOLD
     - the capacitance that ngspice gives the MIM capacitor on VOFF

With the loop closed, VOFF's balance moves by the change of the X1-X2 current over gm_aux, so R_AUX times
that move is the operating-point term referred to the input through GM_IN, with VOFF at its compensated
value. The charge share at SEL is systematic, so the split enters only through V_SPLITTER and W_SHARE.
The hold-gate charge of the run without mismatch is printed as model_q_inj_fc and judged by the
hold_injection row.

The run without mismatch is the same for every sample of a corner and range. The first sample of a
sign-off run makes it in a folder beside its own, named by a digest of the header, the cells and the
bench's sources, and the other samples read it from there.

The bench then runs puf_seq around puf_model in Icarus. The model's pair 0 is set to its own balance
for bit 0, and to 30 mV each way with pair 1 at its balance for the later bits, as in the transistor
search. It prints each block term, the model's and the transistors' offsets (bit0, after_high,
after_low) and agreement_mv, their largest difference. V_LATCH is not measured, because the transistor
residual is read at VY = VOFF without the latch (DR7 of the design review puts the latch below 1 uV at
the input).

Agreement
---------

Agreement of the model with the extracted core at tt, model bench of commit 0eec31b. The held-out seeds
were run after every parameter and method had been fixed, and nothing was changed after them.

.. list-table::
   :header-rows: 1

   * - Range
     - Seeds
     - Worst agreement
     - Run
   * - fast
     - 1 to 20
     - 0.077 mV (seed 9, a later bit)
     - ``signoff sim signoff/puf16.toml model --corner tt --samples 20 --at fast_range=1 -j 3``
   * - LP
     - 1 to 20
     - 0.115 mV (seed 9, bit 0)
     - the same with fast_range=0
   * - fast
     - 21, 22, 23
     - 0.017, 0.019, 0.013 mV
     - ``python3 benches/model.py --corner tt --seed N --fast 1 --core build/extracted/puf_core.spice``
   * - LP
     - 21, 22, 23
     - 0.018, 0.013, 0.018 mV
     - the same with --fast 0
   * - fast
     - 210001 to 210003
     - 0.016 mV
     - ``signoff sim ... --samples 3 --seed 21 --at fast_range=1``
   * - LP
     - 210001 to 210003
     - 0.022 mV
     - the same with fast_range=0

The same runs give the hold-gate charge of the run without mismatch as -0.358 fC (fast) and -0.374 fC
(LP). With the planted fault hold_dummy_missing applied, the layout redrawn and extracted, it reads
-1.452 fC and -1.551 fC (``signoff sim signoff/puf16.toml model --corner tt --samples 0`` in each range).

The largest differences are in LP bit 0 and grow with the sample's load offset (correlation 0.8 with
the straight balance over the 20 samples). We probed VOFF and VA in the bit-0 transient of seeds 9 and 3
in LP with the bench's own functions, in a local run that is not kept in the project. Seed 9 (straight
balance 21.0 mV on VOFF) leaves 7.1% of it on VA at the end of the straight half and seed 3 (2.6 mV)
leaves 4.2%, against 2.7% from TAU_STRAIGHT. The loop starts slower from the preset than its tail
settles, and slower still for a large step, so the model underrates the unsettled share of a large
load offset.

Key statistics
--------------

benches/model_stats.py (bench ``model_stats``) reads 2000 keys of the fast range with the model. The
systematic parameters come from the run without mismatch at the run's corner. Each key draws its block
terms about that run's own terms, each term alone with the sigma that the model bench measured over its
20 samples. The operating-point term is drawn as a part common to the key plus a pair's own part, whose
variances come from the mean and the difference of OP_0 and OP_1. benches/model_sigmas.toml holds these
sigmas for both ranges. It is written by design/model_sigmas.py from the output folders of the two
20-sample runs above:

    python3 design/model_sigmas.py --fast FOLDER --lp FOLDER --run "commit ..., ..."

.. list-table:: Sigmas of the block terms over 20 samples at tt, model bench of commit 0eec31b
   :header-rows: 1

   * - Term
     - Fast
     - LP
   * - V_LOAD
     - 0.681 mV
     - 2.965 mV
   * - V_AUX (on VOFF)
     - 2.632 mV
     - 2.672 mV
   * - V_SPLITTER
     - 0.091 mV
     - 0.327 mV
   * - Q_INJ
     - 0.056 fC
     - 0.062 fC
   * - OP_k, common part
     - 0.036 mV
     - 0.056 mV
   * - OP_k, a pair's own part
     - 0.006 mV
     - 0.001 mV

The common part of the operating-point term is the load's X1-X2 difference, which every pair turns into
offset alike, so a pair's own part is small.

Pair offsets are drawn with sigma = sqrt(2) times the kit's threshold sigma for a minimum nfet_01v8 on
its tt mismatch section (100 instances). The input-referred noise comes from ``.noise`` of the
transistors held in compensation with pair 0 selected, weighted by sinc^2(f t_int) for the integration
from SEL to STROBE, from 1 Hz (re-reads within about a second) to 100 MHz. ngspice has no periodic noise
analysis and its devices are silent in transient, so the instability figure is an estimate: the share of
bits whose P_k - R_k lies within three times that noise of zero. The bench of commit 0eec31b reads
347 uV rms of noise and 0.997% of bits (``signoff sim signoff/puf16.toml model_stats --corner tt --at
fast_range=1``).

Cost
----

A sample's own work is the transistor search, as in the residual bench, and the block benches, which are
DC operating points and one transient of 400 ns. The run without mismatch adds one more parse, the
gain and settling transients of bit 0 and bit 1, and a few DC points, once for each corner and range.
Timed on this machine with other work beside it, each with -j 3:

.. list-table:: Cost of the model bench, 20 samples and the run without mismatch at tt
   :header-rows: 1

   * - Bench
     - Range
     - Wall time
     - CPU time
     - CPU time a run
   * - model bench of commit 45e61d0 (V_SPLIT from the compared comparison)
     - fast
     - 4 min 46 s
     - 14 min 2 s
     - 40.1 s
   * - the same
     - LP
     - 4 min 21 s
     - 12 min 45 s
     - 36.5 s
   * - model bench of commit 0eec31b
     - fast
     - 3 min 55 s
     - 10 min 50 s
     - 30.9 s
   * - the same
     - LP
     - 3 min 50 s
     - 10 min 18 s
     - 29.4 s

Without the shared run, when every sample made its own, the fast range took 7 min 3 s and 20 min 41 s
of CPU time (59.1 s a run).
