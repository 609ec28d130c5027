* puf16 compensation loop, VREF driven from the bench

.param rng_level = {fast_range * vdd}

* BLOCKS AROUND THE CORE
* Where only puf_core is supplied by the sign-off, the other blocks come from their own files.
.include $ROOT/spice/puf_bias.sp
.include $ROOT/spice/puf_pair.sp
.include $ROOT/spice/puf_latch.sp

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Iref vdd ibias 100n
Ven en 0 {vdd}
Vrng rng 0 {rng_level}
Vsplit split 0 {vdd}
* the crossed half runs on C_hold alone, where the loop is fastest
Vchop chop 0 {vdd}
Vcomp comp 0 {vdd}
Vyrst yrst 0 0
Vstrobe strobe 0 0
Vsel sel 0 0

* VREF INJECTION
* the bias keeps its own VREF, and the core's copy gets the test signal on top
Vinject vref_core vref dc 0 ac 1

* MACRO WITH THE CORE'S VREF BROKEN OUT
XBIAS vdd 0 ibias en rng tail vcm vbs vref vrst vbp vbpc vbnc vbn puf_bias
XPAIR0 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR1 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR2 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR3 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR4 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR5 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR6 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR7 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR8 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR9 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR10 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR11 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR12 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR13 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR14 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XPAIR15 vdd 0 vcm vcm tail x1 x2 sel puf_pair
XCORE vdd 0 tail x1 x2 vy voff vref_core vrst vbs vbp vbpc vbnc vbn split chop yrst comp rng en puf_core
XLATCH vdd 0 vy voff strobe vbn en bit puf_latch

* LOOP BALANCE
* Newton starts near the balance point, so a loop turned positive is measured there and not at a rail:
* VY and VOFF at mid-supply, the folding nodes one PMOS source drop below VDD, the mirror at its tt levels.
* The inner nets named here are labelled in the layout, so they keep their names when extracted.
.nodeset v(vy)={vdd/2} v(voff)={vdd/2} v(x1)={vdd-0.27} v(x2)={vdd-0.27}
+ v(xcore.sd1)={vdd-0.27} v(xcore.sd2)={vdd-0.27} v(xcore.nb1)=0.24 v(xcore.nb2)=0.24 v(xcore.mir)=0.65

.control
set wr_vecnames
set wr_singlescale
op
let loop_error_mv = 1000 * (v(voff) - v(vref_core))
print loop_error_mv
ac dec 20 1 100meg
let h = v(voff) / v(vref_core)
wrdata loop.txt h
.endc

.end
