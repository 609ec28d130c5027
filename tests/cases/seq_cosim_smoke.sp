puf_seq co-simulation smoke test, both ranges

.param vdd = 1.8
.param fast = 1
.param tper = {fast ? 1u : 30.517578125u}
.param ncyc = {fast ? 379 : 129}
.param n1 = {4 + ncyc}
.param n2 = {n1 + 10}
.param tl = 50n
.csparam tper = {tper}
.csparam ncyc = {ncyc}
.csparam n2 = {n2}

* SOURCES
VDD vdd 0 {vdd}
* supply stand-in, 5 uA while EN is high
Bload vdd 0 I = 5u * v(en) / {vdd} + 0.1u

Vclk clk 0 PULSE(0 {vdd} {0.5*tper} 5n 5n {0.5*tper - 5n} {tper})
Vrst rst_n 0 PWL(0 0 {1.2*tper} 0 {1.2*tper + 5n} {vdd})
* START: read, ignored, second read
Vstart start 0 PWL(0 0
+ {3.5*tper + tl} 0 {3.5*tper + tl + 5n} {vdd} {4.5*tper + tl} {vdd} {4.5*tper + tl + 5n} 0
+ {53.5*tper + tl} 0 {53.5*tper + tl + 5n} {vdd} {54.5*tper + tl} {vdd} {54.5*tper + tl + 5n} 0
+ {(n2 - 0.5)*tper + tl} 0 {(n2 - 0.5)*tper + tl + 5n} {vdd}
+ {(n2 + 0.5)*tper + tl} {vdd} {(n2 + 0.5)*tper + tl + 5n} 0)
* RANGE holds the range under test only around the two sampling edges, so a
* RANGE that is not latched changes the read.
Vrange range 0 PWL(0 {vdd*fast}
+ {5.2*tper} {vdd*fast} {5.2*tper + 5n} {vdd*(1 - fast)}
+ {(n2 - 2.2)*tper} {vdd*(1 - fast)} {(n2 - 2.2)*tper + 5n} {vdd*fast}
+ {(n2 + 1.2)*tper} {vdd*fast} {(n2 + 1.2)*tper + 5n} {vdd*(1 - fast)})
* key bytes after each read
Vksel ksel 0 PWL(0 0
+ {(n1 + 3.25)*tper} 0 {(n1 + 3.25)*tper + 5n} {vdd}
+ {(n1 + 6.25)*tper} {vdd} {(n1 + 6.25)*tper + 5n} 0
+ {(n2 + ncyc + 3.25)*tper} 0 {(n2 + ncyc + 3.25)*tper + 5n} {vdd})

* BRIDGES
.model a2d adc_bridge in_low = {0.5*vdd} in_high = {0.5*vdd}
+ rise_delay = 2n fall_delay = 2n
.model d2a dac_bridge out_low = 0 out_high = {vdd} out_undef = {0.5*vdd}
+ input_load = 1e-15 t_rise = 2n t_fall = 2n

Ain [clk rst_n start range bit ksel]
+   [d_clk d_rst_n d_start d_range d_bit d_ksel] a2d

* SEQUENCER
.model seq d_cosim simulation = "build/cosim/puf_seq_cosim.so" delay = 2n
Aseq [d_clk d_rst_n d_start d_range d_bit d_ksel]
+    [d_en d_rng d_split d_yrst d_comp d_strobe d_done d_chop
+     d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+     d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+     d_kb7 d_kb6 d_kb5 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0] seq

Aout [d_en d_rng d_split d_yrst d_comp d_strobe d_done d_chop
+     d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+     d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+     d_kb7 d_kb6 d_kb5 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0]
+    [en rng split yrst comp strobe done chop
+     sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+     sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+     kb7 kb6 kb5 kb4 kb3 kb2 kb1 kb0] d2a

* key byte as one analog value, 0..255
Bkb kb 0 V = (v(kb0) + 2*v(kb1) + 4*v(kb2) + 8*v(kb3) + 16*v(kb4)
+ + 32*v(kb5) + 64*v(kb6) + 128*v(kb7)) / {vdd}

* BIT STAND-IN
* A flip-flop on STROBE takes the OR of the SEL lines of the one bits of
* 0x4E35, so BIT changes at STROBE and holds like the latch.
Apat [d_sel0 d_sel2 d_sel4 d_sel5 d_sel9 d_sel10 d_sel11 d_sel14] d_pat or8
.model or8 d_or rise_delay = 2n fall_delay = 2n input_load = 1e-15
Alat d_pat d_strobe null null d_bitq d_bitqn dff
.model dff d_dff clk_delay = 2n set_delay = 2n reset_delay = 2n
+ rise_delay = 2n fall_delay = 2n ic = 0
Abit [d_bitq] [bit] d2a

.control
set num_threads = 1
if $?range
else
  set range = both
end
if $?outdir
else
  set outdir = build/seq
end
shell mkdir -p $outdir
set ext = ".txt"
set wr_singlescale
set wr_vecnames
option numdgt = 7

let ndo = 0
set first = fast
strcmp cmp_both "$range" "both"
strcmp cmp_fast "$range" "fast"
strcmp cmp_lp "$range" "lp"
if $cmp_both = 0
  let ndo = 2
end
if $cmp_fast = 0
  let ndo = 1
end
if $cmp_lp = 0
  let ndo = 1
  set first = lp
end
if ndo = 0
  echo "ERROR: range must be fast, lp or both, not $range"
  quit 1
end

let pass = 0
set cur = $first
while pass < ndo
  strcmp cmp_lp "$cur" "lp"
  if $cmp_lp = 0
    alterparam fast = 0
    reset
  end
  let tp = tper
  let nc = ncyc
  let nb = n2
  let n1v = nb - 10
  let tstop = (nb + nc + 7) * tp
  let tstep = tp / 20
  save v(clk) v(start) v(range) v(ksel) v(done) v(en) v(rng) v(chop)
  + v(split) v(yrst) v(comp) v(strobe) v(bit) v(kb)
  + v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
  + v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
  + i(vdd)
  tran $&tstep $&tstop
  let nb1 = nb + 1
  let tk1 = (n1v + 2) * tp
  let tk2 = (n1v + 5) * tp
  let tk3 = (nb + nc + 2) * tp
  let tk4 = (nb + nc + 5) * tp
  let tmid = 14.5 * tp
  let tidl1 = (n1v + 1) * tp
  let tidl2 = (nb - 0.5) * tp
  let tidl3 = (nb + nc + 1) * tp
  let nfail = 0
  let t0 = -1
  meas tran t0 when v(clk)=0.9 rise=5
  if t0 < 0
    echo "ERROR: measure t0 failed"
    let nfail = nfail + 1
  end
  let t0b = -1
  meas tran t0b when v(clk)=0.9 rise=$&nb1
  if t0b < 0
    echo "ERROR: measure t0b failed"
    let nfail = nfail + 1
  end
  let t_done1 = -1
  meas tran t_done1 when v(done)=0.9 rise=1
  if t_done1 < 0
    echo "ERROR: measure t_done1 failed"
    let nfail = nfail + 1
  end
  let t_done2 = -1
  meas tran t_done2 when v(done)=0.9 rise=2
  if t_done2 < 0
    echo "ERROR: measure t_done2 failed"
    let nfail = nfail + 1
  end
  let t_yrst0f = -1
  meas tran t_yrst0f when v(yrst)=0.9 fall=1
  if t_yrst0f < 0
    echo "ERROR: measure t_yrst0f failed"
    let nfail = nfail + 1
  end
  let t_comp0f = -1
  meas tran t_comp0f when v(comp)=0.9 fall=1
  if t_comp0f < 0
    echo "ERROR: measure t_comp0f failed"
    let nfail = nfail + 1
  end
  let t_sel0r = -1
  meas tran t_sel0r when v(sel0)=0.9 rise=1
  if t_sel0r < 0
    echo "ERROR: measure t_sel0r failed"
    let nfail = nfail + 1
  end
  let t_strobe0r = -1
  meas tran t_strobe0r when v(strobe)=0.9 rise=1
  if t_strobe0r < 0
    echo "ERROR: measure t_strobe0r failed"
    let nfail = nfail + 1
  end
  let t_sel0f = -1
  meas tran t_sel0f when v(sel0)=0.9 fall=1
  if t_sel0f < 0
    echo "ERROR: measure t_sel0f failed"
    let nfail = nfail + 1
  end
  let t_sel1f = -1
  meas tran t_sel1f when v(sel1)=0.9 fall=1
  if t_sel1f < 0
    echo "ERROR: measure t_sel1f failed"
    let nfail = nfail + 1
  end
  let t_sel15f = -1
  meas tran t_sel15f when v(sel15)=0.9 fall=1
  if t_sel15f < 0
    echo "ERROR: measure t_sel15f failed"
    let nfail = nfail + 1
  end
  let t_sel0f2 = -1
  meas tran t_sel0f2 when v(sel0)=0.9 fall=2
  if t_sel0f2 < 0
    echo "ERROR: measure t_sel0f2 failed"
    let nfail = nfail + 1
  end
  let t_sel15f2 = -1
  meas tran t_sel15f2 when v(sel15)=0.9 fall=2
  if t_sel15f2 < 0
    echo "ERROR: measure t_sel15f2 failed"
    let nfail = nfail + 1
  end
  let kb_lo1 = -1
  meas tran kb_lo1 find v(kb) at=$&tk1
  if kb_lo1 < 0
    echo "ERROR: measure kb_lo1 failed"
    let nfail = nfail + 1
  end
  let kb_hi1 = -1
  meas tran kb_hi1 find v(kb) at=$&tk2
  if kb_hi1 < 0
    echo "ERROR: measure kb_hi1 failed"
    let nfail = nfail + 1
  end
  let kb_lo2 = -1
  meas tran kb_lo2 find v(kb) at=$&tk3
  if kb_lo2 < 0
    echo "ERROR: measure kb_lo2 failed"
    let nfail = nfail + 1
  end
  let kb_hi2 = -1
  meas tran kb_hi2 find v(kb) at=$&tk4
  if kb_hi2 < 0
    echo "ERROR: measure kb_hi2 failed"
    let nfail = nfail + 1
  end
  let rng_mid = -1
  meas tran rng_mid find v(rng) at=$&tmid
  if rng_mid < 0
    echo "ERROR: measure rng_mid failed"
    let nfail = nfail + 1
  end
  let en_mid = -1
  meas tran en_mid find v(en) at=$&tmid
  if en_mid < 0
    echo "ERROR: measure en_mid failed"
    let nfail = nfail + 1
  end
  let en_idle = -1
  meas tran en_idle max v(en) from=$&tidl1 to=$&tidl2
  if en_idle < 0
    echo "ERROR: measure en_idle failed"
    let nfail = nfail + 1
  end
  let en_end = -1
  meas tran en_end max v(en) from=$&tidl3 to=$&tstop
  if en_end < 0
    echo "ERROR: measure en_end failed"
    let nfail = nfail + 1
  end
  let t_read_us = (t_done1 - t0) * 1e6
  let t_read2_us = (t_done2 - t0b) * 1e6
  let t_first_bit_us = (t_sel0f - t0) * 1e6
  let t_bit1_us = (t_sel1f - t_sel0f) * 1e6
  let t_bit_avg_us = (t_sel15f - t_sel0f) / 15 * 1e6
  let t_first_bit2_us = (t_sel0f2 - t0b) * 1e6
  let t_bit_avg2_us = (t_sel15f2 - t_sel0f2) / 15 * 1e6
  let reset0_cyc = (t_yrst0f - t0) / tp
  let comp0_cyc = (t_comp0f - t0) / tp
  let gap_cyc = (t_sel0r - t_comp0f) / tp
  let sel_cyc = (t_sel0f - t_sel0r) / tp
  let strobe_cyc = (t_sel0f - t_strobe0r) / tp
  let key1 = floor(kb_lo1 + 0.5) + 256 * floor(kb_hi1 + 0.5)
  let key2 = floor(kb_lo2 + 0.5) + 256 * floor(kb_hi2 + 0.5)
  let rng_read = rng_mid / 1.8
  let en_read = en_mid / 1.8
  let en_after_done = max(en_idle, en_end) / 1.8
  echo "range = $cur"
  echo "t_clk_us = $&tp" 
  echo "t_read_us = $&t_read_us"
  echo "t_read2_us = $&t_read2_us"
  echo "t_first_bit_us = $&t_first_bit_us"
  echo "t_first_bit2_us = $&t_first_bit2_us"
  echo "t_bit1_us = $&t_bit1_us"
  echo "t_bit_avg_us = $&t_bit_avg_us"
  echo "t_bit_avg2_us = $&t_bit_avg2_us"
  echo "reset0_cyc = $&reset0_cyc"
  echo "comp0_cyc = $&comp0_cyc"
  echo "gap_cyc = $&gap_cyc"
  echo "sel_cyc = $&sel_cyc"
  echo "strobe_cyc = $&strobe_cyc"
  echo "key1 = $&key1"
  echo "key2 = $&key2"
  echo "rng_read = $&rng_read"
  echo "en_read = $&en_read"
  echo "en_after_done = $&en_after_done"
  echo "meas_failures = $&nfail"
  let isupply = -i(vdd)
  set tabfile = "$outdir/smoke_$cur$ext"
  wrdata $tabfile v(start) v(done) v(en)
  + v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
  + v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
  + v(bit) v(clk) isupply
  echo "table = $tabfile"
  let pass = pass + 1
  set cur = lp
end
quit 0
.endc
.end
