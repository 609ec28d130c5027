Design failures
===============

Short notes on what failed on the way, why, and what was changed. Each names the run that showed it.

Channel length above 20 um
--------------------------

The kit's continuous models stop at L = 20 um, and a longer device fails its bin lookup. The splitter
(L = 80 um) and the aux tail (L = 40 um) are series stacks of 20 um sections. Found by the first
operating point of puf_core at tt.

Width 0.42 um at long channels in ss
------------------------------------

At the ss corner, nfet_01v8 and pfet_01v8 of W = 0.42 um with L of 19 or 20 um stop ngspice with
"Pclm is not positive" during parameter checking, at every temperature. The mirror and the aux tail
moved to W = 0.5 um (4.5 um for the nine fast units). Found by the first VY window run at ss and -40 C,
and then by a sweep of single devices over W and L at ss.

Auxiliary ratio r of 0.2 instead of 0.06
----------------------------------------

At 5 nA a side the lvt aux pair sits at gm/ID near 21, so r = gm_aux / gm_in is about 0.21 (design/size.py
at tt), not the plan's 0.06. The loop is faster than planned (time constant about 8 us in LP), and each
error held on C_hold counts about 3.5 times more at the input. Degeneration or a smaller aux tail would
bring r down. This is left for the mismatch closure, and the held errors are watched in the residual runs.

Splitter mismatch in the low-power range
----------------------------------------

The splitter unit (W/L 0.5/80) runs at gm/ID near 16 at 25 nA, so its split mismatch refers to about
0.5 mV sigma at the input in LP (design/size.py at tt), against 0.11 mV in the plan. Strong inversion is
out of reach at 25 nA, and sixteen times the area would be needed. In the fast range the ten units
average to about 0.16 mV. This is the largest term of the LP residual and is expected to fail
residual_offset on some LP seeds.

Residual search drove the pair the wrong way
--------------------------------------------

The first residual bench wrote its gate sources as ``V vcm gp {vd/2}``, which puts gp below VCM for a
positive vd. The search then pushed the selected pair further off balance and VY stayed at a rail for
any vd. The sources now run from the gate node to VCM. Found in the first residual run with a stand-in
bias at tt.

Threshold check between decks
-----------------------------

The straight and crossed residual decks first compared the pair's ``vth`` operating-point value, which
moves with the drain voltages, so the two decks disagreed by 0.2 mV with the same draw. The check now
compares the drawn threshold shift ``delvto`` of the two devices, which does not depend on bias.

Nine narrow units against one wide device
-----------------------------------------

A single device nine units wide carries 23 to 52% more current than nine separate units of the same
length, because the narrow-width effect of the kit's model acts once instead of nine times. The fast
units of the PMOS sources, the aux tail and the bias sinks are therefore written out one by one. Found in
the first fast-range operating point of puf_core at tt.

Bias start-up deadlock
----------------------

The VBP sink's cascode first took its gate from VBNC, which needs VBP to exist, so neither line started.
The cascodes now take VBN through low-threshold devices. Found by the first bias run at tt.

Ringing current meters
----------------------

Trapezoidal integration rang from point to point on the zero-volt meters of the bias bench, so the
settling time read the ringing. The bias deck uses gear. Found in the first bias run.

Latch decision between time steps
---------------------------------

The StrongARM decides in about 1 ns, and the solver stepped over the decision with the default step. The
latch bench limits the step around each STROBE edge and runs at reltol 1e-4. Found in the first latch
run at tt.

Kickback onto the follower outputs
----------------------------------

The StrongARM's input charge moved the follower outputs by about 50 mV. 50 fF MIM capacitors on both
follower outputs and a smaller input pair bring the kick at VY to about 0.9 mV. Found in the latch bench.

START on a clock edge
---------------------

The read bench first changed START on a rising clock edge, where the sequencer's sampling of it depended
on the order of events. START now changes on falling edges. Found in the first read run.

ROOT in the d_cosim model line
------------------------------

The d_cosim model string is not expanded by ngspice, so the read deck names the library as
``$ROOT/build/cosim/puf_seq_cosim.so`` and relies on signoff's substitution of ``$ROOT``. Found in the first
read run under signoff.

Latch followers starved at ss_cold
----------------------------------

With VOFF at VREF - 0.25 V at ss_cold in the fast range, the followers' outputs sit close to ground and the
StrongARM made 2 errors in its bench at +-0.2 mV. In the read, VY is at a rail at STROBE, so no read error
results, but the latch itself had no margin there. The followers now run at one 50 nA unit in both ranges
as 16/0.15 lvt devices, which keeps FY at least 129 mV above ground and the sinks at least 42 mV above
their VDsat at every corner and crossing (benches/latch.sp, see doc/crossings.rst).

Aux-swap fault gave no figure
-----------------------------

With the aux pair's outputs swapped, the loop bench's operating point went to a rail, the loop gain was
below one and the phase margin could not be measured, which signoff counts as no catch. Nodesets at the
balance point (VY, VOFF, X1, X2 and the mirror) put the operating point on the unstable balance, where the
margin reads -110.8 degrees at tt in the fast range. Found in the first fault run.

Symmetric SR latch held at its balance point
--------------------------------------------

In the bias bench, a supply ramp taken in long gear steps left the NAND SR latch of puf_latch at its
balance point, where it drew 68 uA for the whole run. The ramp is now written in 10 ns points. Found in a
bias run at tt in LP after an unrelated netlist change moved the time steps.

VBS follower out of headroom
----------------------------

The VBS follower and its twin had their bodies on VSS, so at 1.1 V of source the twin's VGS was 0.52 V,
its gate sat at 1.6 V and the 25 nA PMOS source above it was in triode at tt. Both followers now sit in
their own p-well with the body on the source, which brings the gate to 1.48 V. Found in a bias run at tt
in LP. At ss_cold, design/size_bias.py still estimates only 0.14 V across the PMOS source, which is left
for the corner work.

Bias settling in LP
-------------------

The first bias in LP settled in 95.9 us at tt, against the 61 us that the first reset allows. Four
attempts were made.

- The hold capacitor's bottom plate was moved to VREF, so that VOFF's preset takes no charge from VREF.
  VREF then settled in 29.5 us, but the loop bench, which drives VREF, could no longer separate the loop
  from the feedthrough of C_hold, so this was reverted.
- The VBS follower's headroom was fixed and its diode load replaced by a VBN unit. This changed nothing
  in the settling (92 us).
- The nine fast splitter units had their gates on VBS in LP with open drains, so their channels held
  6 pF on TAIL, which the 50 nA sink took 90 us to discharge. Their gates are now on a switched line that
  is clamped to VSS in LP. The core settled in 24 us, but VREF still took 102 us at ss_cold.
- A timer on the always-on reference keeps two thirty-leg stacks on VREF for about 15 us after EN. The
  worst settling was then 14.9 us in the fast range (ss_cold) and 36.4 us in LP (ff_hot). With four
  always-on VREF legs (see "VREF moved by leakage at ff_hot") it is 14.9 us and 26.3 us, both at ss_cold.

All runs were ``signoff sim signoff/puf16.toml bias`` on the schematic.

Bit 0 without mismatch
----------------------

In a read at tt in LP with no mismatch, VY - VOFF at STROBE was -11.6 mV for bit 0 of the first read,
+8.0 mV for bit 0 of the second read, and +89 mV, +110 mV and so on up to +122.7 mV for the later bits.
With identical pairs every bit rests on the load's own residual, so bit 0 differed between the two reads
and function_corners counted a read error at tt and ff_hot in LP. VOFF at STROBE moves by 0.6 mV over the
first five bits, which points to VREF still settling below the 1% band after the start-up boost ends. In
input terms the shift of bit 0 is estimated at 0.16 mV, from an integration gain near 850. Found in the
first whole ``signoff run`` and a rerun of its tt LP read deck with VY and VOFF written out. With four
always-on VREF legs, the CI run of commit 53d78cf reads -8.0 mV at the first STROBE at tt, still with one
read error there, and none at ff_hot. The read bench now plants a known key on the pairs (see "Planted
key read inverted"), so no bit rests on the load's own residual.

VREF moved by leakage at ff_hot
-------------------------------

At ff_hot in LP, VREF settles at 1.018 V with the boost stacks off, against 1.000 V before they were
added. The off switches of the boost stacks leak unequally, and the single LP leg is weak enough for the
difference to move VREF by 18 mV. VREF stays inside the VY window, so nothing failed. The always-on
stacks now have four legs instead of one (and the fast range six more instead of nine), which brings the
shift to 7 mV and the drift of VREF after the boost to 0.7 mV at ss_cold, for 70 nA more in LP at tt.
Found in ``signoff sim signoff/puf16.toml bias`` at ff_hot.

Splitter charge feeding TAIL at the handover
--------------------------------------------

With only drain switches, the splitter kept conducting after SPLIT fell, because its long channel and
internal nodes discharged into TAIL. At SEL the selected pair started at 170 nA of 524 nA in the fast
range, reached 314 nA after 1 us, and still shared 19 nA with the splitter at STROBE (95.6% of the tail).
The folding nodes lost the splitter's current at once, and VY ran to the upper rail within 100 ns on a
pair at its balance point. Source switches now open together with the drain switches, so the splitter's
charge stays inside it. The pair takes its whole current within nanoseconds, the selected share at STROBE
is 99.7% and VY moves 84 mV in the first 100 ns instead of 570 mV. Found in the waveforms of the residual
deck at tt in the fast range, seed 1, and the budget runs in doc/residual_budget.rst.

Splitter mismatch beyond the reach of area
------------------------------------------

At 25 nA the splitter runs at gm/ID near 16, so 0.1 mV at the input would take about 1000 um2 a side in
weak inversion, and strong inversion raises VBS beyond the follower's headroom at 1.62 V. A clock-rate
chop cannot average in LP either, because the loop's time constant (6 us at r = 0.2) is shorter than the
half period (15 us). The compensation is therefore split in two halves: the splitter runs straight onto
two capacitors and then crossed onto C_hold alone, and the charge share at SEL averages the two
corrections. The splitter term fell from 0.44 mV to 0.035 mV sigma in LP and from 0.11 mV to 0.014 mV in the
fast range (budget runs at tt).

PMOS cascodes set X1 - X2
-------------------------

A threshold difference of the PMOS cascodes moves X1 against X2, and the minimum-length pair's DIBL turns
that into an offset, which the long splitter does not share, so the loop cannot cancel it. It was 0.16 mV
sigma at tt and 0.23 mV at ff, 85 C, 1.62 V in LP. The LP cascodes grew from 1/2 to 4/8, which brings it to
0.034 and 0.050 mV. Growing the fast cascodes by the same factor put 5 pF on VBPC, which the bias took
88 us to pull down, so the first fast bit compensated with the cascodes off (residual 11.6 mV). The fast
units keep 9/2.

Hold gate charge reaching VOFF through the inner switch
-------------------------------------------------------

With both switches of the T gate on COMP, the outer switch's charge reached VOFF through the inner switch,
which was still closing, and VOFF stepped by -0.77 mV at tt and -1.18 mV at ff_hot when COMP fell. The outer
switch now opens on the slow copy of COMP after the inner one, and full-size dummies take the inner
switch's charge, which brings the step to -0.14, +0.19 and -0.47 mV at tt, ss_cold and ff_hot in the
hold bench on the schematic (fast range).

Layout couplings add about 0.2 mV
---------------------------------

On the extracted core the residual without mismatch is 0.16 to 0.30 mV above the schematic's, at tt and at
ff, 85 C, 1.62 V in both ranges (budget runs). The hold step grows from -0.12 mV to -0.32 mV at tt, and VY
couples 0.6 fF into VOFF, so VOFF drifts by up to 0.5 mV over a comparison with VY at a rail (hold bench,
fast range at tt). Both stay inside their rows. The cause of the rest is not found yet.

Open pair switches stealing the LP tail
---------------------------------------

The fifteen parked pairs' drain switches (pfet_01v8, L 0.15) leak from X1 and X2 into TAIL at ff and 85 C,
and the selected pair carried 96.7% of the LP tail at STROBE at ff, 85 C, 1.62 V. At L 0.5 it carries
99.2%.

VY above VDD after a read
-------------------------

When EN fell after a fast read with VY at the upper rail, the bias parked VBPC at VDD within 5 ns and the
cascodes' gate step lifted the floating VY to 2.045 V at tt, and then VBP lifted X2 to 2.22 V. Pfets on
X1, X2 and VY now hold them at VDD while EN is low.

Planted key read inverted
-------------------------

The first read with a planted key read all 32 bits inverted, because a pair whose first device has the
higher threshold reads 0. The convention is now taken from that run and held by a test.

Latch clear at power-up
-----------------------

The NAND SR latch of puf_latch had no defined state, and an operating point left it at its balance point,
where it drew 69 uA until the first STROBE. EN now clears it, and the read bench's idle current before
START is 0.10 uA, the IBIAS stack alone.

Bias boost ending inside the first compensation
-----------------------------------------------

The boost timer (50 nA into 0.83 pF) ran to the trip point of an L 1 inverter near 0.6 V, not half the
supply, so the boost ended 19 to 24 us after EN, inside the first fast compensation. Two 50 nA units into
0.62 pF end it at 6.2 to 9.4 us at every corner and crossing. The bias bench now puts breakpoints every
2.5 ns around EN and around the boost's end, and settle.py refuses a run whose step there is longer than
5 ns.

VREF tied to VRST during the boost
----------------------------------

With the boost driving VREF and VRST as one node, VOFF and VREF were one node in the first reset, the loop
had no error signal, and the core's start-up current moved both by about 50 mV at ss_cold. VREF and VRST
now have their own boost legs.

Leaking open pfet switches in the bias
--------------------------------------

pfet_01v8 at L 0.15 leaks 3.3 nA/um at ff_hot, and the open boost and range switches fed about 10 nA into
VREF through their floating legs, 7 mV at ff_hot in LP. At L 0.5 the shift is gone.

VBS source in triode at ss_cold
-------------------------------

An operating point at ss_cold showed 0.097 V across the VBS branch's PMOS source, which carried 22 nA
against 30 nA in its twin. The sizing script had left out the replica's body effect. The source is now a
weak-inversion 1/2 mirror from its own diode, and the follower pair is twice as wide.

Mirror diodes of unequal width
------------------------------

A W 2 diode against a W 1 output gave 46 nA instead of 25 nA, because the kit's W 2 bin carries as much as
W 1. The diode is now two W 1 devices.

Key bench compensating from a wrong operating point
---------------------------------------------------

The key bench's controls were written with their first edge at time zero, and the control sources then
started low, so the operating point had COMP and SPLIT low and VA held an uncompensated VOFF 0.34 V from
VREF. The share at SEL then put an offset of several mV on every pair, and the CI run of commit 4ad266c
counted 7.8% flips at ff_hot in the fast range. A control source now starts high when its first edge is at
zero, and the same run shows no flip in any sample (CI run of commit 410f185).

Measuring at STROBE between long steps
--------------------------------------

With steps of 15 us in LP, ngspice's 'meas find at' returned the value of a point one step before STROBE,
and trapezoidal integration rang from point to point on TAIL, so the selected pair's share read 96% and
four ss_cold fast samples read -1.1 to -1.6 mV in the CI run of commit 4ad266c. The residual and key
benches now read VY - VOFF and the share by interpolating between the two points around STROBE, integrate
by gear, and step at most 0.5 us in the fast range and 2 us in LP. The same samples read +0.2 mV.

Search that ended on its first point
------------------------------------

A later bit's search that met its tolerance on its first point left no slope to pass on, and the bench
stopped with an error in 6 of 120 runs of the CI run of commit e0b0b09. The slope is now None where fewer
than two points exist.

Library sessions that kept their circuits
-----------------------------------------

ngspice as a library keeps every circuit that it sourced, so the budget script, which runs about ten decks
in one process, grew to 4.8 GB a worker and two workers were killed for memory. A session now destroys its
plots and removes its circuit when it closes, and a process stays near 460 MB.

Aux-swap fault without a margin on the extracted core
-----------------------------------------------------

With the aux pair swapped, the loop bench's operating point lands at a rail in 3 of 6 runs on the extracted
core, the loop gain is below one at the lowest frequency and no margin is measured, so signoff counts no
catch. The inner nets that the initial guess names are now labelled in the layout, which did not change
this. The fault is listed as a miss. A second circuit fault, the inner hold pfet on COMP instead of COMPB,
is caught by the hold switch resistance row (221 kOhm at tt, 27 MOhm at ss_cold in the fast range).

Residual runs spent a quarter of their time parsing
---------------------------------------------------

The residual bench parsed two decks per run, one with the pair's drains straight and one crossed, and
each parse of the kit's models took 6 to 7 s of a 37 to 50 s run. The crossed deck is now the same
parsed circuit with each pair's two threshold shifts exchanged before the operating point. An ``alter``
of delvto during a paused transient has no effect on ``resume`` (the device's temperature set-up is not
run again), so the exchange is made before ``op`` in a branch of its own. On tt, fast range, seed 3, the
two ways agreed within 9 uV on every root, and the run took 43 s against 49 s with two decks running
side by side.

BIT's hold was timed from the wrong edge
----------------------------------------

The first constraints of the sequencer's flow timed BIT's hold from the falling clock edge, so the race
at the rising edge, which both loads KEY[k] and ends STROBE (and so changes BIT), was never checked. With
the hold counted from the rising edge, the flow added one cell and the hold slack at the fast corner is
0.19 ns.

The sequencer draws more than planned
-------------------------------------

The plan allowed under 1 uA for the sequencer at 1 MHz. The flow's power report (typical Liberty, default
activity) gives 2.85 uA, 97% of it in the clock tree and the flip-flops' clock pins, so the activity
assumed barely matters. It fits the fast range's 20 uA with the analog current, and 0.094 uA at
32.768 kHz fits the LP range's 2 uA. Gating the key register's clock would reduce it.

The model counted settling and reset wrongly
--------------------------------------------

puf_model counted the first bit's settling from COMP rising, which includes the preset, while YRST holds
VY and the loop can't act, so its settling error came out about 12 times too small in LP. It also kept
the time of the last COMP opening across a power-down, so the VY reset's share was added to the second
read's first bit and not to the first read's. Settling now starts when YRST falls with COMP high, and a
power-down clears the opening time. Both were found by the sequencer's bench with K_RESET = 0.05,
TAU_LOOP = 24 us and V_PRESET = 10 mV in LP.

The model leaked where the transistors don't
--------------------------------------------

The first model put the hold gate's whole rail leakage into every comparison, so the later bit read
0.05 mV above the transistors (tt, fast, seed 3), whose residual is taken with the pair at its balance,
where VY stays near VREF and nothing leaks. The leakage now scales with VY's expected swing (the gain
times the pair's distance from its balance) up to the rail, and the model bench compares both at the
balance (agreement 0.026 mV where it was 0.096 mV).

The loop bench could not see a positive loop
--------------------------------------------

With the aux pair swapped, the loop's feedback is positive, so the closed loop of the bench ran to a rail
in 3 of 6 runs, where the loop gain is below one and no margin could be read (CI runs of commits e0b0b09
and 410f185). The bench now drives VOFF through 50 kOhm, searches the drive level at which no current
flows, and measures the loop there with the drive taken out of the figure, so either sign of feedback
has a balance point. With the fault, the margins read -95.3 to -112.2 deg in all 6 runs, and without it
they agree with the old closed-loop figures within 0.008 deg (signoff sim of the loop bench on the
extracted core, commit 603ddb0).

A fresh clone could not read a key
----------------------------------

``make read`` did not build the co-simulation library, so the first read in a fresh clone ended with "no
DONE rising edge" after 71 s, and the real error ("d_cosim failed to load simulation binary") stayed in
the log. The read target now depends on the library and the extracted core, bad SEED, RANGE or FAST
values stop make while it reads the Makefile, and design/read_key.py prints ngspice's own errors. In a
fresh clone of commit 603ddb0, ``make read SEED=3 RANGE=fast`` read 0x2A97 twice in 379.0 us with no
error, and ``make key SEED=3 FAST=1`` gave the same key, so the README no longer says that a seed gives
another key in the key bench.

Library sessions ran in another compatibility mode
--------------------------------------------------

The residual, key and model benches loaded libngspice with no compatibility mode, while the decks that
signoff runs start with ngbehavior=hsa, and the mode changes what a seed draws (seed 21 gave a pair-0
threshold difference of -97.07 mV with hsa and +172.25 mV without). Every ngspice the project starts now
reads the same spinit lines from design/kit.py, and a library session fails unless ngspice reports the
hsa mode. With hsa the kit's parameter checks stopped the gm/ID tables and ss_cold runs without mismatch
with "Pclm is not positive", so the spinit lines also set ng_nomodcheck, as signoff's decks do.

Layout coupling made most of the systematic residual
----------------------------------------------------

Without mismatch, the residual of the schematic is near zero at tt (-0.016 mV fast), while the extracted
core read +0.216 mV fast and +0.166 mV LP at tt and up to +0.344 mV at ff_hot. Taking the extracted
capacitors out by groups (make coupling) put the shift in unequal coupling of the matched nodes: X1 and X2,
SD1 and SD2, and the control lines that cross one side's trunk and not the other's. The core's channels now
carry each matched pair side by side between VSS tracks, its pair trunks form a mirrored block between
the supplies with a second VSS trunk as a shield, and VY's hold-gate device sits away from the switch rows.
The residual without mismatch fell to 0.066 to 0.099 mV at tt fast and to 0.238 mV at worst at ff_hot LP.
What is left comes from the controls (COMP, COMPB and CLAMP) coupling into VOFF, VA, VY and HM, and is
left to the core's redraw.

TAIL below VSS between reads
----------------------------

When EN fell, VCM, VBN and VBS were parked within 2 ns while nothing held TAIL, so the pairs' gate charge
pulled it to -0.28 V at ff_hot, and only junction leakage brought it back. The splitter, cut off while
SPLIT is low, also kept -0.2 to -0.47 V on its inner nodes, and SPLIT shared that into TAIL at the next EN
rise. A 1.68/0.15 switch in puf_bias now holds TAIL at VSS while EN is low and until about 1 us after EN
rises (a 32 fF delay discharged by a 50 nA unit). TAIL stays within 12 mV of VSS between reads and within
48 mV at the edges (read bench at tt, ss_cold and ff_hot, both ranges, commit bdca0f3).

X1 and X2 above VDD at EN's fall
--------------------------------

VBP and VBPC were parked in about 10 ns and lifted X1 and X2 by up to 125 mV through the pfet cascodes,
faster than the clamps could hold them. Their park switches are now L = 2 um, so the lines rise in about
100 ns, and X1 and X2 stay within 37 mV of VDD (same runs).

Bias late at 90 nA
------------------

The boost drove VBNC and VBPC only through pull-down units, so the lines had to settle again after the
boost ended, and at 90 nA the boost also ends later. The bias settled at 17.1 us at ss_cold in the fast
range, against 16 us. Each boost unit now comes with a diode of matching W/L, so the lines keep their
level during the boost, and the fast range drives the VBN line harder. Over 90 to 110 nA at tt, ss_cold
and ff_hot the bias settles within 12.45 us in the fast range (bias bench, commit bdca0f3).

The model agreed by construction
--------------------------------

V_SPLIT was the same sample's zero-input comparison less the model's other terms, so bit 0 agreed within
6 uV in every run and the agreement said nothing. Systematic terms now come from a run without mismatch at
the corner, and each sample's own terms from short block benches of that sample. The worst agreement is
0.077 mV fast and 0.115 mV LP on 20 samples (model bench at tt, commit 0eec31b).

The first LP bit leaves part of the load offset on VA
-----------------------------------------------------

With a 21 mV balance on VOFF, the 61 us straight half of the first LP bit leaves 7.1% of it on VA (seed 9),
where the model's single time constant gives 2.7%, so bit 0's residual reads 0.345 mV against 0.230 mV for
the later bits, and it is the model's largest error. The loop starts from the preset more slowly than its
tail settles. Effective time constants taken from the run without mismatch could not be resolved in the
fast range and were dropped. A longer straight half in the first LP bit would remove the cause, and is not
tried yet.

Inner nodes of parked stacks outside the rails
----------------------------------------------

Bias gate lines parked within nanoseconds left their stacks' channel charge on isolated inner nodes, down
to -0.6 V in the nfet stacks and above VDD in the pfet stacks, and the VREF and VRST leg switches, closing
within nanoseconds, took the long channels' inversion charge from the legs' inner nodes (-145 V in the
model at ff_hot). The nfet lines now park through 50 nA units, so their charge drains through the bottom
device, and the leg switches close on ramped gates. The pfet stacks' inner nodes (DPC1 up to +610 mV) and
the legs' nodes at EN's rise are still outside the rails (park bench, commit 320e30c), and are pending.

A boost switch that could not conduct
-------------------------------------

The nfet switch that joins four VBN units to VBPC during the boost sat between VBPC, near VDD, and the
units' drains, so it could not conduct and the units' drains floated to 3.9 V while EN was low (park bench at ff_hot, fast range, commit bfa1f94). The
switch now sits at the units' sources.

COMPDB above VDD at EN's rise
-----------------------------

9 fF of EN routing beside COMPDB in the core's layout lifts it 150 to 180 mV above VDD at each EN rise
(park bench, commit 320e30c). It is left to the core's redraw.
