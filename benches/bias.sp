puf_bias start-up from EN into the macro's own loads

.param ten=5u
.param ibias=100n
.param tstop={fast_range > 0.5 ? 70u : 320u}
.param rng_level={fast_range * vdd}
.csparam ten={ten}
.csparam tstop={tstop}
.csparam tcoarse={tstop/2000}
.csparam vhalf={0.5*vdd}

* SUPPLY
* VDD ramps from zero with every node at 0 V, and EN rises once the supply is up.
* The ramp is written in 10 ns points so that the solver steps finely through it. In long steps gear holds
* the symmetric SR latch of puf_latch at its balance point, where it draws 68 uA until the end of the run.
Vdd vdd_src 0 pwl(0 0 10n {0.1*vdd} 20n {0.2*vdd} 30n {0.3*vdd} 40n {0.4*vdd} 50n {0.5*vdd}
+ 60n {0.6*vdd} 70n {0.7*vdd} 80n {0.8*vdd} 90n {0.9*vdd} 100n {vdd})
Rdd vdd_src vdd 1
Vmbdd vdd vdd_bias 0
Vmcdd vdd vdd_core 0

* REFERENCE CURRENT
Iref vdd ibias_src {ibias}
Rref vdd ibias_src 1G
Cref ibias_src 0 0.5p
Rrefw ibias_src ibias 1k

* CONTROLS
Ven en_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
Ren en_src en 1k
Vrng rng_src 0 {rng_level}
Rrng rng_src rng 1k
* the first bit's reset starts with EN, with VY and VOFF held at VRST
Vsplit split_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
Rsplit split_src split 1k
Vchop chop 0 0
Vcomp comp_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
Rcomp comp_src comp 1k
Vyrst yrst_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
Ryrst yrst_src yrst 1k
Vstrobe strobe 0 0
Vsel sel 0 0

* STEP CONTROL
* Each point of this source is a breakpoint. The second run fills it with points 2.5 ns apart around EN and
* around the end of the start-up boost, so that no switching edge is stepped over.
Vpace pace 0 pwl(0 0 1 0)
Rpace pace 0 1k

* LOAD METERS
Vmtail tail_bias tail 0
Vmcss vss_core 0 0
Vmlss vss_latch 0 0

* MACRO
XBIAS vdd_bias 0 ibias en rng tail_bias vcm vbs vref vrst vbp vbpc vbnc vbn puf_bias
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
XCORE vdd_core vss_core tail x1 x2 vy voff vref vrst vbs vbp vbpc vbnc vbn split chop yrst comp rng en puf_core
XLATCH vdd vss_latch vy voff strobe vbn en bit puf_latch

* trapezoidal integration rings point to point on the current meters, so gear is used
.option method=gear

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* FIRST RUN, COARSE, FOR THE END OF THE BOOST
save v(xbias.boost)
let tfirst = ten + 20u
tran 20n $&tfirst 0 $&tcoarse uic
meas tran t_boost when v(xbias.boost)=$&vhalf fall=1

* BREAKPOINT WINDOWS
let spacing = 2.5n
let n_en = 240
let n_boost = 320
let start_en = ten - 100n
let start_boost = t_boost - 300n
let last_slot = 2 * (n_en + n_boost) - 1
compose slot start=0 stop=$&last_slot step=1
let pair = floor(slot / 2)
let late = pair ge n_en
let points = (1 - (slot - 2 * pair)) * ((1 - late) * (start_en + pair * spacing) + late * (start_boost + (pair - n_en) * spacing))
alter @vpace[pwl] = points

* SECOND RUN, RESOLVED
save time v(en) v(ibias) v(xbias.vgns) v(xbias.vbni) v(xbias.td) v(xbias.boost) v(vref) v(vrst) v(tail) v(vcm) v(vbs) v(vbp) v(vbpc) v(vbnc) v(vbn) v(x1) v(x2) v(xcore.nb1) v(vy) i(vmtail) i(vmcdd) i(vmcss) i(vmlss) i(vmbdd) i(vdd)
tran 5n $&tstop 0 $&tcoarse uic
wrdata bias_settle.txt v(en) v(xbias.boost) i(vmtail) i(vmcdd) i(vmcss) i(vmlss) v(vref) v(vrst)
wrdata bias_lines.txt v(ibias) v(xbias.vgns) v(xbias.vbni) v(xbias.td) v(tail) v(vcm) v(vbs) v(vbp) v(vbpc) v(vbnc) v(vbn) v(x1) v(xcore.nb1) v(vy)
meas tran t_boost_end when v(xbias.boost)=$&vhalf fall=1
let boost_end_us = 1e6 * (t_boost_end - ten)
echo "boost_end_us = $&boost_end_us"

let last = length(time) - 1
let tail_v = v(tail)[last]
let vcm_v = v(vcm)[last]
let vbs_v = v(vbs)[last]
let vref_v = v(vref)[last]
let vrst_v = v(vrst)[last]
let vbp_v = v(vbp)[last]
let vbpc_v = v(vbpc)[last]
let vbnc_v = v(vbnc)[last]
let vbn_v = v(vbn)[last]
let x1_v = v(x1)[last]
let x2_v = v(x2)[last]
let mirror_drain_v = v(xcore.nb1)[last]
let vy_v = v(vy)[last]
let i_tail_na = 1e9 * i(vmtail)[last]
let i_core_na = 1e9 * i(vmcdd)[last]
let i_bias_na = 1e9 * i(vmbdd)[last]
let i_supply_na = -1e9 * i(vdd)[last]
echo "tail_v = $&tail_v"
echo "vcm_v = $&vcm_v"
echo "vbs_v = $&vbs_v"
echo "vref_v = $&vref_v"
echo "vrst_v = $&vrst_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbn_v = $&vbn_v"
echo "x1_v = $&x1_v"
echo "x2_v = $&x2_v"
echo "mirror_drain_v = $&mirror_drain_v"
echo "vy_v = $&vy_v"
echo "i_tail_na = $&i_tail_na"
echo "i_core_na = $&i_core_na"
echo "i_bias_na = $&i_bias_na"
echo "i_supply_na = $&i_supply_na"
.endc

.end
