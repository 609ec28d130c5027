puf16 hold gate: injection, VOFF drift over one comparison with VY at each rail, and on-resistance

.param rng_level = {fast_range * vdd}
.param tper = {fast_range > 0.5 ? 1u : 30.517578u}
.param ncmp = {fast_range > 0.5 ? 8 : 2}
.param tcomp = {0.5 * tper}
.param tsel = {tper}
.param tend = {tsel + (ncmp - 0.5) * tper}
.csparam tcomp = {tcomp}
.csparam tend = {tend}
.csparam tmax = {tper / 200}
.csparam level = {vdd}
.csparam tfall = {tcomp + 2n}
.csparam topen = {tcomp + 100n}
.csparam tshare = {tsel + 100n}
.csparam tshut = {tcomp - 20n}

* BLOCKS AROUND THE CORE
* Where only puf_core is supplied by the sign-off, the other blocks come from their own files.
.include $ROOT/spice/puf_bias.sp
.include $ROOT/spice/puf_pair.sp
.include $ROOT/spice/puf_latch.sp

* SUPPLY AND CONTROLS
* The run starts in compensation, so the operating point is the settled loop. COMP falls half a
* cycle before pair 0 is selected, as in a read.
Vdd vdd 0 {vdd}
Iref vdd ibias 100n
Ven en 0 {vdd}
Vrng rng 0 {rng_level}
Vyrst yrst 0 0
Vstrobe strobe 0 0
Vcomp comp_src 0 pwl(0 {vdd} {tcomp} {vdd} {tcomp + 2n} 0)
Rcomp comp_src comp 1k
Vsplit split_src 0 pwl(0 {vdd} {tsel} {vdd} {tsel + 2n} 0)
Rsplit split_src split 1k
Vsel sel_src 0 pwl(0 0 {tsel} 0 {tsel + 2n} {vdd})
Rsel sel_src sel 1k
Voff sel_off 0 0
* CHOP is high in the crossed half of compensation and falls with SEL, as in a read
Vchop chop_src 0 pwl(0 0 2n 0 4n {vdd} {tsel} {vdd} {tsel + 2n} 0)
Rchop chop_src chop 1k

* PAIR 0 DRIVE
* 200 mV on pair 0 puts VY at a rail whatever the pair's own offset
Vgp gp_src vcm 0
Rgp gp_src gp 10k
Vgn gn_src vcm 0
Rgn gn_src gn 10k

* ON-RESISTANCE TEST
* VOFF is moved across its range by the core's own copy of VREF, and 1 nA through the closed
* switch gives its resistance from the voltage across it
Vinject vref_core vref 0
Itest 0 voff 0

* MACRO WITH THE CORE'S VREF BROKEN OUT
XBIAS vdd 0 ibias en rng tail vcm vbs vref vrst vbp vbpc vbnc vbn puf_bias
XPAIR0 vdd 0 gp gn tail x1 x2 sel puf_pair
XPAIR1 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR2 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR3 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR4 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR5 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR6 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR7 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR8 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR9 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR10 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR11 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR12 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR13 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR14 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XPAIR15 vdd 0 vcm vcm tail x1 x2 sel_off puf_pair
XCORE vdd 0 tail x1 x2 vy voff vref_core vrst vbs vbp vbpc vbnc vbn split chop yrst comp rng en puf_core
XLATCH vdd 0 vy voff strobe vbn en bit puf_latch

.control
set num_threads=1
option numdgt=9
save v(vy) v(voff) v(vref_core)

* ON-RESISTANCE ACROSS VOFF'S RANGE
alter @vcomp[pwl] = [ 0 $&level 1 $&level ]
alter itest = 1n
dc vinject -0.25 0.25 0.25
let r_on = (v(voff) - v(vy)) / 1e-9
let r_on_kohm = vecmax(r_on) / 1e3
echo "r_on_kohm = $&r_on_kohm"
alter itest = 0
alter @vcomp[pwl] = [ 0 $&level $&tcomp $&level $&tfall 0 ]

* VOFF DRIFT WITH VY AT EACH RAIL
alter vgp = 0.1
alter vgn = -0.1
tran 2n $&tend 0 $&tmax
meas tran voff_open find v(voff) at=$&topen
meas tran voff_held find v(voff) at=$&tshare
meas tran voff_shut find v(voff) at=$&tshut
meas tran voff_end find v(voff) at=$&tend
meas tran vy_high_v find v(vy) at=$&tend
let hold_step_mv = 1e3 * (voff_open - voff_shut)
echo "hold_step_mv = $&hold_step_mv"
let drift_high_mv = 1e3 * (voff_end - voff_held)
echo "drift_high_mv = $&drift_high_mv"
alter vgp = -0.1
alter vgn = 0.1
tran 2n $&tend 0 $&tmax
meas tran voff_held find v(voff) at=$&tshare
meas tran voff_end find v(voff) at=$&tend
meas tran vy_low_v find v(vy) at=$&tend
let drift_low_mv = 1e3 * (voff_end - voff_held)
echo "drift_low_mv = $&drift_low_mv"
let hold_drift_mv = max(abs(tran1.drift_high_mv), abs(drift_low_mv))
echo "hold_drift_mv = $&hold_drift_mv"
.endc

.end
