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
