* puf16 compensation loop at its balance point, VREF and VOFF driven from the bench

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
Vinject vref_core vref dc 0 ac 0

* VOFF DRIVE
* A positive loop has an unstable balance, and an operating point of its own lands at a rail.
* 50 kOhm is far below VOFF's negative resistance in a positive loop (about 1/gm of the aux pair),
* so the operating point is unique for either sign, and at the balance the drive carries no current.
* The post script takes the drive's loading out of the loop's response.
Vdrive drive 0 dc 1 ac 0
Rdrive drive voff 50k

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

.control
set wr_vecnames
set wr_singlescale
set numdgt=12

* SEARCH STATE
* declared before the first analysis, so they stay in the constant plot across the searches
let search_low = 0
let search_high = 0
let search_vd = 0
let search_f = 0
let search_f_low = 0
let search_f_high = 0
let search_steps = 0
let search_limit = 40
let search_width = 1e-6
let search_residual = 1e-7

* BRACKET
* VOFF - VDRIVE falls through zero at the balance for a negative loop and rises for a positive one,
* and 0.3 V either side of VREF steers the aux pair fully
op
let search_low = v(vref) - 0.3
let search_high = v(vref) + 0.3
let search_vd = search_low
alter vdrive dc = search_vd
op
let search_f = v(voff) - v(drive)
print search_vd search_f > loop_search.txt
let search_f_low = search_f
let search_vd = search_high
alter vdrive dc = search_vd
op
let search_f = v(voff) - v(drive)
print search_vd search_f >> loop_search.txt
let search_f_high = search_f

* BISECTION
* a bracket without a sign change leaves the search at its two ends, which the post script rejects
if search_f_low * search_f_high < 0
  while (search_high - search_low > search_width) & (search_steps < search_limit)
    let search_vd = (search_low + search_high) / 2
    alter vdrive dc = search_vd
    op
    let search_f = v(voff) - v(drive)
    print search_vd search_f >> loop_search.txt
    let search_steps = search_steps + 1
    if abs(search_f) < search_residual
      break
    end
    if search_f * search_f_low > 0
      let search_low = search_vd
      let search_f_low = search_f
    else
      let search_high = search_vd
      let search_f_high = search_f
    end
  end
end

* BALANCE
* the operating point of the last step is the one that both AC runs below linearize
print search_steps search_low search_high >> loop_search.txt
let loop_balance_uv = 1e6 * (v(voff) - v(drive))
let loop_vy_voff_uv = 1e6 * (v(vy) - v(voff))
let loop_error_mv = 1000 * (v(voff) - v(vref_core))
print loop_balance_uv loop_vy_voff_uv loop_error_mv
print loop_balance_uv loop_vy_voff_uv >> loop_search.txt

* RESPONSES TO VREF AND TO THE DRIVE
* the core's VREF is written too, because the bias line moves with the injection
alter @vinject[acmag] = 1
ac dec 20 1 100meg
let voff_inject = v(voff)
let vref_inject = v(vref_core)
wrdata loop_inject.txt voff_inject vref_inject
alter @vinject[acmag] = 0
alter @vdrive[acmag] = 1
ac dec 20 1 100meg
let voff_drive = v(voff)
let vref_drive = v(vref_core)
wrdata loop_drive.txt voff_drive vref_drive
.endc

.end
