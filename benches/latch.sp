puf_latch decisions, kickback onto VY and VOFF, and input offset

.param vref={vdd/2}
.param shift=0
.param dvin=1m
.param thigh={fast_range > 0.5 ? 0.5u : 15u}
.param t1=20n
.param ten={t1/2}
.param tstep={t1+thigh+1u}
.param t2={tstep+1u}
.param tstop={t2+thigh+300n}
.param vy0={vref+shift+dvin}
.param voff0={vref+shift}
.param vpre={vy0+(dvin > 0 ? 20m : -20m)}
.csparam tstop={tstop}
.csparam t1={t1}
.csparam ten={ten}
.csparam t2={t2}
.csparam tstep={tstep}
.csparam thigh={thigh}
.csparam vdd={vdd}

.option reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}

* TIME GRID
* Unconnected sources put a step every 10 ps through 6 ns after each STROBE edge. Without them the step
* control strides over the regeneration, and decisions on 0.2 mV go either way.
Vgrid1 grid1 0 PULSE(0 1 {t1} 10p 10p 10p 40p 150)
Rgrid1 grid1 0 1k
Vgrid2 grid2 0 PULSE(0 1 {t2} 10p 10p 10p 40p 150)
Rgrid2 grid2 0 1k

* BIAS DIODE
Ibn 0 vbn 50n
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VY AND VOFF
* VOFF first sits 20 mV on the far side of VY, so the first strobe sets BIT opposite to the expected one
Vvy vys 0 {vy0}
* 10 Mohm lets the first decision's kick die out before the second STROBE and still holds VY through a decision
Ry vys vy 10Meg
Cy vy 0 45f
Vvoff voffs 0 PWL(0 {vpre} {tstep} {vpre} {tstep+2n} {voff0})
* The hold capacitor alone would leave 1% of VOFF's 20 mV step on the follower's gate, so 100 kohm restores it
Roff voffs voff 100k
XCH voff voffs sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* CONTROLS
Vstrobe strobes 0 PWL(0 0 {t1} 0 {t1+2n} {vdd} {t1+thigh} {vdd} {t1+thigh+2n} 0
+ {t2} 0 {t2+2n} {vdd} {t2+thigh} {vdd} {t2+thigh+2n} 0)
Rstrobe strobes strobe 1k
* EN rises before the first STROBE, so the operating point sees the cleared latch
Ven ens 0 PWL(0 0 {ten} 0 {ten+2n} {vdd})
Ren ens en 1k

* LATCH AND BIT LOAD
XDUT vdd 0 vy voff strobe vbn en bit puf_latch
XLP bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN bitb bit 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cbitb bitb 0 2f

.control
set num_threads=1
save vy voff strobe bit xdut.fy vdd#branch @m.xdut.xby.msky130_fd_pr__nfet_01v8[vdsat]
let half = vdd / 2
let errors = 0
let decide_worst = 0
let kick_vy = 0
let kick_voff = 0
let fy_low = vdd
let sink_margin = vdd
let idle_worst = 0
let off_worst = 0
let charge_worst = 0
let carry = 0
let offset_low = 1
let offset_mid = 1
let offset_high = 1

* WINDOWS
let pre_at = t2 - 5n
let high_at = t2 + thigh - 5n
let held_at = tstop - 5n
let before1 = t1 - 2n
let off_at = ten - 1n
let before2 = t2 - 2n
let step_end = tstep - 1n
let idle_from = t2 - 150n
let window = tstop - pre_at

* SWEEP
* The first decision leaves a small kick on VY, so every decision is judged against
* VY - VOFF sampled just before its own STROBE edge, and carry_mv reports the shift.
foreach shift -0.25 0 0.25
  foreach dv 5e-3 -5e-3 1e-3 -1e-3 0.2e-3 -0.2e-3
    alterparam shift = $shift
    alterparam dvin = $dv
    reset
    tran 0.1n $&tstop 0 5n
    let bit_off = -10
    let bit_pre = -10
    let bit_high = -10
    let bit_held = -10
    let t_decide = -1
    meas tran bit_off find v(bit) at=$&off_at
    meas tran bit_pre find v(bit) at=$&pre_at
    meas tran bit_high find v(bit) at=$&high_at
    meas tran bit_held find v(bit) at=$&held_at
    meas tran t_decide trig v(strobe) val=$&half rise=2 targ v(bit) val=$&half td=$&t2 cross=1
    let vy_at = -10
    let voff_at = -10
    meas tran vy_at find v(vy) at=$&before2
    meas tran voff_at find v(voff) at=$&before2
    let input = vy_at - voff_at
    let carry = max(carry, abs(input - $dv))
    let expected = input gt 0
    let wrong = (bit_off lt -5) + (bit_off gt 0.1 * vdd) + (bit_pre lt -5) + (bit_high lt -5) + (bit_held lt -5) + (vy_at lt -5) + (voff_at lt -5) + (t_decide le 0)
    let wrong = wrong + ((bit_pre gt half) eq expected) + ((bit_high gt half) ne expected) + ((bit_held gt half) ne expected)
    if wrong gt 0
      let errors = errors + 1
      echo "wrong decision at shift $shift dvin $dv"
    else
      let decide_worst = decide_worst gt t_decide ? decide_worst : t_decide
    end

    meas tran vy_ref1 find v(vy) at=$&before1
    meas tran vy_top1 max v(vy) from=$&before1 to=$&before2
    meas tran vy_bottom1 min v(vy) from=$&before1 to=$&before2
    meas tran vy_ref2 find v(vy) at=$&before2
    meas tran vy_top2 max v(vy) from=$&before2 to=$&tstop
    meas tran vy_bottom2 min v(vy) from=$&before2 to=$&tstop
    let kick = max(vy_top1 - vy_ref1, vy_ref1 - vy_bottom1)
    let kick = max(kick, max(vy_top2 - vy_ref2, vy_ref2 - vy_bottom2))
    let kick_vy = max(kick_vy, kick)

    meas tran voff_ref1 find v(voff) at=$&before1
    meas tran voff_top1 max v(voff) from=$&before1 to=$&step_end
    meas tran voff_bottom1 min v(voff) from=$&before1 to=$&step_end
    meas tran voff_ref2 find v(voff) at=$&before2
    meas tran voff_top2 max v(voff) from=$&before2 to=$&tstop
    meas tran voff_bottom2 min v(voff) from=$&before2 to=$&tstop
    let kick = max(voff_top1 - voff_ref1, voff_ref1 - voff_bottom1)
    let kick = max(kick, max(voff_top2 - voff_ref2, voff_ref2 - voff_bottom2))
    let kick_voff = max(kick_voff, kick)

    meas tran fy_level find v(xdut.fy) at=$&before2
    let fy_low = min(fy_low, fy_level)
    let sink_vdsat = mean(@m.xdut.xby.msky130_fd_pr__nfet_01v8[vdsat])
    let sink_margin = min(sink_margin, fy_level - sink_vdsat)
    meas tran i_idle avg vdd#branch from=$&idle_from to=$&pre_at
    meas tran i_off avg vdd#branch from=1n to=$&off_at
    let off_worst = max(off_worst, -i_off)
    meas tran q_window integ vdd#branch from=$&pre_at to=$&tstop
    let idle_worst = max(idle_worst, -i_idle)
    let charge_worst = max(charge_worst, -q_window + i_idle * window)
    destroy all
  end
end

* OFFSET SEARCH
foreach shift -0.25 0 0.25
  let low = -1e-3
  let high = 1e-3
  let input_low = low
  let input_high = high
  let steps = 0
  while steps lt 6
    let middle = (low + high) / 2
    alterparam shift = $shift
    alterparam dvin = $&middle
    reset
    tran 0.1n $&tstop 0 5n
    let bit_held = -10
    let vy_at = -10
    let voff_at = -10
    meas tran bit_held find v(bit) at=$&held_at
    meas tran vy_at find v(vy) at=$&before2
    meas tran voff_at find v(voff) at=$&before2
    if (bit_held lt -5) + (vy_at lt -5) + (voff_at lt -5) gt 0
      let errors = errors + 1
    end
    if bit_held gt half
      let high = middle
      let input_high = vy_at - voff_at
    else
      let low = middle
      let input_low = vy_at - voff_at
    end
    destroy all
    let steps = steps + 1
  end
  let offset = (input_low + input_high) / 2
  if $shift lt 0
    let offset_low = offset
  end
  if $shift eq 0
    let offset_mid = offset
  end
  if $shift gt 0
    let offset_high = offset
  end
end

* FIGURES
let t_decide_ns = decide_worst * 1e9
let kick_vy_mv = kick_vy * 1e3
let kick_voff_mv = kick_voff * 1e3
let offset_low_mv = offset_low * 1e3
let offset_mv = offset_mid * 1e3
let offset_high_mv = offset_high * 1e3
let follower_low_mv = fy_low * 1e3
let sink_margin_mv = sink_margin * 1e3
let carry_mv = carry * 1e3
let i_idle_ua = idle_worst * 1e6
let i_off_ua = off_worst * 1e6
let q_decide_fc = charge_worst * 1e15
echo latch_errors = $&errors
echo t_decide_ns = $&t_decide_ns
echo kick_vy_mv = $&kick_vy_mv
echo kick_voff_mv = $&kick_voff_mv
echo offset_mv = $&offset_mv
echo offset_low_mv = $&offset_low_mv
echo offset_high_mv = $&offset_high_mv
echo follower_low_mv = $&follower_low_mv
echo sink_margin_mv = $&sink_margin_mv
echo carry_mv = $&carry_mv
echo i_idle_ua = $&i_idle_ua
echo i_off_ua = $&i_off_ua
echo q_decide_fc = $&q_decide_fc
.endc

.end
