puf16 parking: every node of the macro against the rails at the EN edges, with the other controls fixed

.include $ROOT/spice/puf16.sp

.param ibias = 100n
.param rng_level = {fast_range * vdd}
.param trise1 = 1u
.param thigh = {fast_range > 0.5 ? 30u : 90u}
.param tlow = 20u
.param tfall = {trise1 + thigh}
.param trise2 = {tfall + tlow}
.param tstop = {trise2 + 2.5u}
.param tedge = 2n
.csparam trise1 = {trise1}
.csparam tfall = {tfall}
.csparam trise2 = {trise2}
.csparam tstop = {tstop}

* Trapezoidal integration rings on the supply current in LP, as in the read bench.
.option method=gear

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IIB vib ibias {ibias}
RIB vib ibias 1G

* CONTROLS
* EN starts low, so the operating point is the parked macro. It rises, falls once the bias has settled and
* rises again. The other controls stay at the levels that the sequencer holds between reads.
VEN en_src 0 PWL(0 0 {trise1} 0 {trise1 + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0
+ {trise2} 0 {trise2 + tedge} {vdd})
REN en_src en 1k
VRNG rng_src 0 {rng_level}
RRNG rng_src rng 1k
VSPLIT split 0 0
VCHOP chop 0 0
VYRST yrst 0 0
VCOMP comp 0 0
VSTROBE strobe 0 0
VSEL0 sel0 0 0
VSEL1 sel1 0 0
VSEL2 sel2 0 0
VSEL3 sel3 0 0
VSEL4 sel4 0 0
VSEL5 sel5 0 0
VSEL6 sel6 0 0
VSEL7 sel7 0 0
VSEL8 sel8 0 0
VSEL9 sel9 0 0
VSEL10 sel10 0 0
VSEL11 sel11 0 0
VSEL12 sel12 0 0
VSEL13 sel13 0 0
VSEL14 sel14 0 0
VSEL15 sel15 0 0

* STEP CONTROL
* The control section fills this source with breakpoints 2.5 ns apart from 20 ns before to 320 ns after
* each EN edge, so that no kick there is stepped over.
Vpace pace 0 pwl(0 0 1 0)
Rpace pace 0 1k

* MACRO
XDUT vdd 0 ibias en rng sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 split chop yrst comp strobe bit puf16
CBIT bit 0 2f

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 7

* BREAKPOINT WINDOWS
let spacing = 2.5n
let n_window = 136
compose starts values 0 0 0
let starts[0] = trise1 - 20n
let starts[1] = tfall - 20n
let starts[2] = trise2 - 20n
let last_slot = 6 * n_window - 1
compose slot start=0 stop=$&last_slot step=1
let pair = floor(slot / 2)
let window = floor(pair / n_window)
let first_time = starts[0] * (window eq 0) + starts[1] * (window eq 1) + starts[2] * (window eq 2)
let points = (1 - (slot - 2 * pair)) * (first_time + (pair - n_window * window) * spacing)
alter @vpace[pwl] = points

tran 1n $&tstop 0 50n
wrdata park.txt all
.endc

.end
