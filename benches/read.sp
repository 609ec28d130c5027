puf16 read bench with the sequencer in d_cosim and a planted key

.include $ROOT/spice/puf16.sp

.param tper = {fast_range ? 1u : 1/32768}
.param ncyc = {fast_range ? 379 : 129}
.param n2 = {ncyc + 12}
.param tedge = 5n
.param rdrv = 1k
.param plant = 1
.param ibias = 100n
.csparam plant = {plant}
.csparam tper = {tper}
.csparam ncyc = {ncyc}
.csparam n2 = {n2}
.csparam vhalf = {0.5*vdd}

* Trapezoidal integration made the supply current ring from point to point in LP, so the deck uses gear.
.option method=gear

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IIB vib ibias {ibias}
RIB vib ibias 1G

* BENCH INPUTS
VCLK clk_src 0 PULSE(0 {vdd} {0.5*tper} {tedge} {tedge} {0.5*tper - tedge} {tper})
RCLK clk_src clk {rdrv}
VRST rst_src 0 PWL(0 0 {1.2*tper} 0 {1.2*tper + tedge} {vdd})
RRST rst_src rst_n {rdrv}
VSTART start_src 0 PWL(0 0
+ {3*tper} 0 {3*tper + tedge} {vdd} {4*tper} {vdd} {4*tper + tedge} 0
+ {n2*tper} 0 {n2*tper + tedge} {vdd} {(n2 + 1)*tper} {vdd} {(n2 + 1)*tper + tedge} 0)
RSTART start_src start {rdrv}
VRANGE range_src 0 {fast_range*vdd}
RRANGE range_src range {rdrv}
VKSEL ksel 0 0

* STEP CONTROL
* Each point of this source is a breakpoint. The control section fills it with points 2.5 ns apart from 20 ns
* before to 320 ns after each of the four EN edges, so that no excursion of TAIL, X1 or X2 there is stepped over.
Vpace pace 0 pwl(0 0 1 0)
Rpace pace 0 1k

* BRIDGES
.model a2d adc_bridge in_low = {0.5*vdd} in_high = {0.5*vdd} rise_delay = 2n fall_delay = 2n
.model d2a dac_bridge out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+ input_load = 1e-15 t_rise = 2n t_fall = 2n

AIN [clk rst_n start range bit ksel] [d_clk d_rst_n d_start d_range d_bit d_ksel] a2d

* SEQUENCER
* d_cosim maps each vector most significant bit first.
.model seq d_cosim simulation = "$ROOT/build/cosim/puf_seq_cosim.so" delay = 2n
ASEQ [d_clk d_rst_n d_start d_range d_bit d_ksel]
+ [d_en d_rng d_split d_yrst d_comp d_strobe d_done d_chop
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_kb7 d_kb6 d_kb5 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0] seq

AOUT [d_en d_rng d_split d_chop d_yrst d_comp d_strobe d_done
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
+ [en_d rng_d split_d chop_d yrst_d comp_d strobe_d done
+ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d] d2a

* CONTROL DRIVERS
REN en_d en {rdrv}
RRNG rng_d rng {rdrv}
RSPLIT split_d split {rdrv}
RCHOP chop_d chop {rdrv}
RYRST yrst_d yrst {rdrv}
RCOMP comp_d comp {rdrv}
RSTROBE strobe_d strobe {rdrv}
RSEL0 sel0_d sel0 {rdrv}
RSEL1 sel1_d sel1 {rdrv}
RSEL2 sel2_d sel2 {rdrv}
RSEL3 sel3_d sel3 {rdrv}
RSEL4 sel4_d sel4 {rdrv}
RSEL5 sel5_d sel5 {rdrv}
RSEL6 sel6_d sel6 {rdrv}
RSEL7 sel7_d sel7 {rdrv}
RSEL8 sel8_d sel8 {rdrv}
RSEL9 sel9_d sel9 {rdrv}
RSEL10 sel10_d sel10 {rdrv}
RSEL11 sel11_d sel11 {rdrv}
RSEL12 sel12_d sel12 {rdrv}
RSEL13 sel13_d sel13 {rdrv}
RSEL14 sel14_d sel14 {rdrv}
RSEL15 sel15_d sel15 {rdrv}

* MACRO
XDUT vdd 0 ibias en rng sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 split chop yrst comp strobe bit puf16
CBIT bit 0 2f

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 7

* PLANTED KEY
* Threshold difference of each pair in mV, first device minus second. Each pair keeps the mean of its two
* drawn delvto values, which carries the corner's own shift, and only the difference is set. planted.txt
* keeps the values read back from the devices, and read_figures.py takes the expected key from it.
if plant > 0
  compose planted_mv values 1.5 (-2) 60 (-1.5) (-3) (-60) 1.5 5 (-10) 20 (-1.5) 3 40 (-20) 10 (-40)
  echo "pair delvto1 delvto2" > planted.txt
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let drawn1 = @m.xdut.xpair{$k}.xm1.msky130_fd_pr__nfet_01v8[delvto]
    let drawn2 = @m.xdut.xpair{$k}.xm2.msky130_fd_pr__nfet_01v8[delvto]
    let mean = (drawn1 + drawn2) / 2
    let shift = planted_mv[$k] * 0.5e-3
    let new1 = mean + shift
    let new2 = mean - shift
    alter @m.xdut.xpair{$k}.xm1.msky130_fd_pr__nfet_01v8[delvto] = $&new1
    alter @m.xdut.xpair{$k}.xm2.msky130_fd_pr__nfet_01v8[delvto] = $&new2
    let set1 = @m.xdut.xpair{$k}.xm1.msky130_fd_pr__nfet_01v8[delvto]
    let set2 = @m.xdut.xpair{$k}.xm2.msky130_fd_pr__nfet_01v8[delvto]
    echo "$k $&set1 $&set2" >> planted.txt
  end
end

let tp = tper
let tstop = (n2 + ncyc + 6) * tp
let tstep = tp / 20
let tmax = tp / 4

* BREAKPOINT WINDOWS
* EN rises on the rising CLK edge after START and falls with the last capture, ncyc cycles later.
let spacing = 2.5n
let n_window = 136
compose starts values 0 0 0 0
let starts[0] = 3.5 * tp - 20n
let starts[1] = (3.5 + ncyc) * tp - 20n
let starts[2] = (n2 + 0.5) * tp - 20n
let starts[3] = (n2 + 0.5 + ncyc) * tp - 20n
let last_slot = 8 * n_window - 1
compose slot start=0 stop=$&last_slot step=1
let pair = floor(slot / 2)
let window = floor(pair / n_window)
let first_time = starts[0] * (window eq 0) + starts[1] * (window eq 1) + starts[2] * (window eq 2)
+ + starts[3] * (window eq 3)
let points = (1 - (slot - 2 * pair)) * (first_time + (pair - n_window * window) * spacing)
alter @vpace[pwl] = points

save v(clk) v(start) v(done) v(en) v(strobe) v(comp) v(split) v(bit) v(xdut.vy) v(xdut.voff) i(vdd) i(vib)
+ v(xdut.tail) v(xdut.x1) v(xdut.x2)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
+ @m.xdut.xpair0.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xpair0.xm2.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vth]
tran $&tstep $&tstop 0 $&tmax

let isupply = -(i(vdd) + i(vib))
wrdata read.txt v(start) v(done) v(en)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
+ v(bit) v(clk) isupply v(comp) v(split) v(strobe) v(xdut.vy) v(xdut.voff) v(xdut.tail) v(xdut.x1) v(xdut.x2)

* IDLE CURRENT
* one cycle before START, with the latch cleared by EN low
let idle_from = 2 * tp
let idle_to = 3 * tp
meas tran i_idle avg isupply from=$&idle_from to=$&idle_to
let i_idle_ua = i_idle * 1e6
echo "i_idle_ua = $&i_idle_ua"

* VY - VOFF AND THRESHOLDS AT THE FIRST STROBE
let vdiff = v(xdut.vy) - v(xdut.voff)
let vth_first = @m.xdut.xpair0.xm1.msky130_fd_pr__nfet_01v8[vth]
let vth_second = @m.xdut.xpair0.xm2.msky130_fd_pr__nfet_01v8[vth]
let vth_replica = @m.xdut.xbias.xmr.msky130_fd_pr__nfet_01v8[vth]
meas tran vdiff_first find vdiff when v(strobe) = $&vhalf rise = 1
meas tran vth1_first find vth_first when v(strobe) = $&vhalf rise = 1
meas tran vth2_first find vth_second when v(strobe) = $&vhalf rise = 1
meas tran vthr_first find vth_replica when v(strobe) = $&vhalf rise = 1
let vdiff_mv = vdiff_first * 1e3
let vth_pair0_m1_mv = vth1_first * 1e3
let vth_pair0_m2_mv = vth2_first * 1e3
let vth_replica_mv = vthr_first * 1e3
let dvth_pair0_mv = (vth1_first - vth2_first) * 1e3
echo "vdiff_mv = $&vdiff_mv"
echo "vth_pair0_m1_mv = $&vth_pair0_m1_mv"
echo "vth_pair0_m2_mv = $&vth_pair0_m2_mv"
echo "vth_replica_mv = $&vth_replica_mv"
echo "dvth_pair0_mv = $&dvth_pair0_mv"
.endc

.end
