* div8 and selgen on a behavioural ring that waits at the multiplexer

.include header.spice
.include ../../../circuits/div8.sp
.include ../../../circuits/selgen.sp

* tref reference period, fast ring speed-up, vring ring swing
* ref_delay places the reference against inj_en (t_enable). From t_stop the
* reference is held at stop_level. Between hold_start and hold_end fbp is held
* low, a pulse lost in the ring.
.param tref=1.6n fast=0.03 vring=0.58 tedge=15p
.param ref_delay=0.4n t_enable=2n t_stop=1 stop_level=0 hold_start=1 hold_end=1
.param tr={tref/8*(1-fast)}
.param loop_extra=12p
.param vhalf={vdd/2} vfb={vring/2}

Vdd vdd 0 {vdd}
Vring vring 0 {vring}

* behavioural ring
* The multiplexer passes fbp while sel is low and refp while sel is high, and a
* digital delay of half a ring period closes the loop through the fbp driver.
* So the ring stops with fbp high when sel rises in a low phase with the
* reference low, and the reference rising edge restarts it, as in the IP.
* Until the delay has filled once the loop is held with fbp low, which also
* starts the retiming flops in their precharge phase for the operating point.
.model ref_level adc_bridge(in_low={vhalf} in_high={vhalf} rise_delay=0.1p fall_delay=0.1p)
.model fb_level adc_bridge(in_low={vfb} in_high={vfb} rise_delay=0.1p fall_delay=0.1p)
.model gate_and d_and(rise_delay=0.1p fall_delay=0.1p)
.model gate_or d_or(rise_delay=0.1p fall_delay=0.1p)
.model gate_not d_inverter(rise_delay=0.1p fall_delay=0.1p)
.model half_ring d_buffer(rise_delay={tr/2-loop_extra} fall_delay={tr/2-loop_extra})
.model to_clock dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Aselect_in [sel refp] [sel_d ref_d] ref_level
Afb_in [fbp] [fb_d] fb_level
Aselect_not sel_d seln_d gate_not
Apass_ref [sel_d ref_d] pass_ref gate_and
Apass_fb [seln_d fb_d] pass_fb gate_and
Amux [pass_ref pass_fb] mux_d gate_or
Aline mux_d line_d half_ring
Aclock [line_d] [line_out] to_clock
Bclkp clkp 0 V = time < {tr/2+20p} ? {vdd} : ( time > {hold_start} && time < {hold_end} ? {vdd} : v(line_out) )
Bclkn clkn 0 V = {vdd} - v(clkp)

* ring output drivers from vring, so fbp and fbn swing like the real ring outputs
Nmn_dp fbp clkp 0 0 nmos_lvt nfin=4 l=21n
Nmp_dp fbp clkp vring vring pmos_lvt nfin=4 l=21n
Nmn_dn fbn clkn 0 0 nmos_lvt nfin=4 l=21n
Nmp_dn fbn clkn vring vring pmos_lvt nfin=4 l=21n

* other readers of the ring nodes, two nfin=2 pairs a side
Nmn_lp1 loadp1 fbp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lp1 loadp1 fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_lp2 loadp2 fbp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lp2 loadp2 fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_ln1 loadn1 fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_ln1 loadn1 fbn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_ln2 loadn2 fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_ln2 loadn2 fbn vdd vdd pmos_lvt nfin=2 l=21n
* div8 reads fbp only, so fbn gets one more pair to stay balanced
Nmn_ln3 loadn3 fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_ln3 loadn3 fbn vdd vdd pmos_lvt nfin=2 l=21n

* reference, 50 ohm source and two inverters
Vrefa refa 0 PULSE(0 {vdd} {ref_delay-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Bref refsrc 0 V = time < {t_stop} ? v(refa) : {stop_level*vdd}
Rref refsrc refin 50
Nmn_r1 refmid refin 0 0 nmos_lvt nfin=2 l=21n
Nmp_r1 refmid refin vdd vdd pmos_lvt nfin=2 l=21n
Nmn_r2 refp refmid 0 0 nmos_lvt nfin=4 l=21n
Nmp_r2 refp refmid vdd vdd pmos_lvt nfin=4 l=21n
* multiplexer and detector inputs on refp
Nmn_lr1 loadr1 refp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lr1 loadr1 refp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_lr2 loadr2 refp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lr2 loadr2 refp vdd vdd pmos_lvt nfin=2 l=21n

* timer unit, half the pump reference
* cscale (1.3 + 11.7 x 1.6 ns / tref) uA is 0 to 6% above biasgen's iref at the
* reset trim, at tt, ss and ff for 312.5 and 625 MHz (benches/biasgen_iref.sp),
* so the comparison limit here comes up to 6% early.
Itimer_bench itimer 0 {0.5*cscale*(1.3u+11.7u*1.6n/tref)}

* injection enable, raised at t_enable
Venable ensrc 0 PWL(0 0 {t_enable} 0 {t_enable+20p} {vdd})
Nmn_e1 enmid ensrc 0 0 nmos_lvt nfin=1 l=21n
Nmp_e1 enmid ensrc vdd vdd pmos_lvt nfin=1 l=21n
Nmn_e2 inj_en enmid 0 0 nmos_lvt nfin=1 l=21n
Nmp_e2 inj_en enmid vdd vdd pmos_lvt nfin=1 l=21n

* blocks under test
Vdut vdut 0 {vdd}
Xdiv fbp sel d7 q vdut 0 div8
Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdut 0 selgen

* multiplexer select switches, nfin=14 a side, detector window, time-out and logic input
Nmn_ls loads sel 0 0 nmos_lvt nfin=14 l=21n
Nmp_ls loads sel vdd vdd pmos_lvt nfin=14 l=21n
Nmn_lb loadb selb 0 0 nmos_lvt nfin=14 l=21n
Nmp_lb loadb selb vdd vdd pmos_lvt nfin=14 l=21n
Nmn_lw loadw win 0 0 nmos_lvt nfin=2 l=21n
Nmp_lw loadw win vdd vdd pmos_lvt nfin=2 l=21n
Nmn_lt loadt timeout 0 0 nmos_lvt nfin=1 l=21n
Nmp_lt loadt timeout vdd vdd pmos_lvt nfin=4 l=21n
Nmn_lq loadq q 0 0 nmos_lvt nfin=1 l=21n
Nmp_lq loadq q vdd vdd pmos_lvt nfin=1 l=21n

* wire loads
Cw_fbp fbp 0 {cwire}
Cw_fbn fbn 0 {cwire}
Cw_refp refp 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_selb selb 0 {cwire}
Cw_win win 0 {cwire}
Cw_timeout timeout 0 {cwire}
Cw_d7 d7 0 {cwire}
Cw_q q 0 {cwire}
Cw_inj inj_en 0 {cwire}
Cw_itimer itimer 0 {cwire}

* counter at its start state, select low, injection off
.ic v(xdiv.q0)=0 v(xdiv.q1)={vdd} v(xdiv.q2)=0 v(xdiv.q3)={vdd}
.ic v(xsel.latch)=0 v(xsel.latchb)={vdd} v(xsel.enable)=0 v(xsel.enhalf)={vdd}
.ic v(xsel.armed)=0 v(xsel.started)=0 v(xsel.first)=0 v(xsel.timer)=0

.option method=trap
.csparam tref={tref} tr={tr} fast={fast} loop_extra={loop_extra} vhalf={vhalf} vfb={vfb} vsupply={vdd}

.control
set noaskquit
set failed = none

* ring calibration, injection off
* The line delay is trimmed once so that eight ring periods are (1 - fast) tref.
alterparam t_enable=6n
reset
tran 0.5p 2.5n 0 1p
meas tran ring_period trig v(fbp) val=$&vfb rise=3 targ v(fbp) val=$&vfb rise=11
let trim = loop_extra + (ring_period / 8 - tr) / 2
alterparam loop_extra = $&trim
set loop_extra_value = $&trim

* free ring: no select, divided clock at eight ring periods
reset
tran 0.5p 6n 0 1p
let ring_period = -1
let q_period = -1
let q_rise = -1
let q_fall = -1
let sel_max_off = -1
meas tran ring_period trig v(fbp) val=$&vfb rise=10 targ v(fbp) val=$&vfb rise=18
meas tran q_period trig v(q) val=$&vhalf rise=2 targ v(q) val=$&vhalf rise=3
meas tran q_rise when v(q)=$&vhalf rise=2
meas tran q_fall when v(q)=$&vhalf fall=1 td=$&q_rise
meas tran sel_max_off max v(sel) from=0.5n to=6n
let ring_period = ring_period / 8
let fast_pct = 100 * (1 - 8 * ring_period / tref)
let q_period_tr = q_period / ring_period
let q_duty = (q_fall - q_rise) / q_period
echo "RESULT free loop_extra=$loop_extra_value ring_period=$&ring_period fast_pct=$&fast_pct q_period_tr=$&q_period_tr q_duty=$&q_duty sel_max_off=$&sel_max_off"
if abs(q_period_tr - 8) > 0.01 | abs(q_duty - 0.5) > 0.05 | sel_max_off > 0.05 | abs(fast_pct - 100 * fast) > 0.3
  echo "FAIL free"
  set failed = ( $failed free )
end
alterparam t_enable=2n

* first window, inj_en at eight phases of the reference
* The window must open on an fb falling edge within two ring periods of a
* reference falling edge, stop the ring with fbp high, and close on the next
* reference rising edge. The first injected period then has eight rising
* edges before the next window closes on its reference edge. Each step moves
* the reference by an eighth of its period against inj_en and by about 30 ps
* against the ring.
foreach phase 0 1 2 3 4 5 6 7
  let delay = 0.4e-9 + $phase * tref / 8 + $phase * 23e-12
  alterparam ref_delay = $&delay
  reset
  tran 0.5p 8n 0 1p
  let t_sel = -1
  let t_ref_fall = -1
  let t_fb_fall = -1
  let t_ref_rise = -1
  let t_sel_fall = -1
  let fb_at_ref = -1
  let fb_at_sel = 1
  let t_sel2_fall = -1
  let t_ref2_rise = -1
  meas tran t_sel when v(sel)=$&vhalf rise=1 td=2n
  let from = t_sel - tref
  meas tran t_ref_fall when v(refp)=$&vhalf fall=1 td=$&from
  let from = t_sel - 0.75 * tr
  meas tran t_fb_fall when v(fbp)=$&vfb fall=1 td=$&from
  meas tran fb_at_sel find v(fbp) at=$&t_sel
  meas tran t_ref_rise when v(refp)=$&vhalf rise=1 td=$&t_sel
  meas tran t_sel_fall when v(sel)=$&vhalf fall=1 td=$&t_sel
  meas tran fb_at_ref find v(fbp) at=$&t_ref_rise
  meas tran t_ref2_rise when v(refp)=$&vhalf rise=1 td=$&t_sel_fall
  meas tran t_sel2_fall when v(sel)=$&vhalf fall=1 td=$&t_ref2_rise
  let open_delay = t_sel - t_fb_fall
  let close_delay = t_sel_fall - t_ref_rise
  let close2_delay = t_sel2_fall - t_ref2_rise
  let after_fall = t_sel - t_ref_fall
  let sel_high_ns = 1e9 * (t_sel_fall - t_sel)
  echo "RESULT first phase=$phase after_ref_fall=$&after_fall open_delay=$&open_delay close_delay=$&close_delay fb_at_sel=$&fb_at_sel fb_at_ref=$&fb_at_ref sel_high_ns=$&sel_high_ns close2_delay=$&close2_delay"
  if t_sel < 0 | t_ref_fall > t_sel | after_fall > 2 * tr | open_delay < 0 | open_delay > 60e-12 | fb_at_sel > vfb | close_delay < 0 | close_delay > 60e-12
    echo "FAIL first phase=$phase window"
    set failed = ( $failed first_window_$phase )
  end
  if fb_at_ref < vfb | close2_delay < 0 | close2_delay > 60e-12
    echo "FAIL first phase=$phase restart"
    set failed = ( $failed first_restart_$phase )
  end

  * eight rising edges from the injected edge to the next window
  let from = t_ref_rise
  let count = 0
  let t_edge = t_ref_rise
  while t_edge < t_sel2_fall
    let t_edge = 1
    meas tran t_edge when v(fbp)=$&vfb rise=1 td=$&from
    if t_edge < t_sel2_fall
      let count = count + 1
    end
    let from = t_edge + 1p
  end
  echo "RESULT first phase=$phase edges=$&count"
  if count <> 8
    echo "FAIL first phase=$phase edges"
    set failed = ( $failed first_edges_$phase )
  end
end

* a window in the count
* The second window after inj_en: d7 after the seventh rising edge, sel on the
* eighth falling edge from the injected one, held until the reference rises.
alterparam ref_delay=0.4n
reset
tran 0.5p 8n 0 1p
meas tran t_first_fall when v(sel)=$&vhalf fall=1 td=2n
meas tran t_inj when v(fbp)=$&vfb fall=1 td=$&t_first_fall
* Edges are counted from just before the injected fb fall, which follows
* the first window's sel fall by less than a quarter of a ring period.
let from = t_inj - 5p
meas tran d7_delay trig v(fbp) val=$&vfb rise=7 td=$&from targ v(d7) val=$&vhalf rise=1 td=$&from
meas tran sel_rise_delay trig v(fbp) val=$&vfb fall=8 td=$&from targ v(sel) val=$&vhalf rise=1 td=$&from
meas tran sel_rise_margin trig v(sel) val=$&vhalf rise=1 td=$&from targ v(fbp) val=$&vfb rise=8 td=$&from
meas tran win_rise_delay trig v(fbp) val=$&vfb fall=8 td=$&from targ v(win) val=$&vhalf rise=1 td=$&from
meas tran selb_at_sel_rise find v(selb) when v(sel)=$&vhalf rise=1 td=$&from
meas tran t_ref when v(refp)=$&vhalf rise=1 td=$&from
meas tran t_sel_fall when v(sel)=$&vhalf fall=1 td=$&from
meas tran t_win_fall when v(win)=$&vhalf fall=1 td=$&from
meas tran selb_at_sel_fall find v(selb) when v(sel)=$&vhalf fall=1 td=$&from
let sel_fall_delay = t_sel_fall - t_ref
let win_fall_delay = t_win_fall - t_ref
let to = t_sel_fall
meas tran timer_peak max v(xsel.timer) from=$&from to=$&to
meas tran timeout_peak max v(timeout) from=$&from to=$&to
meas tran i_dut avg i(Vdut) from=6.8n to=8n
let power_uw = -1e6 * i_dut * vsupply
echo "RESULT window d7_delay=$&d7_delay sel_rise_delay=$&sel_rise_delay sel_rise_margin=$&sel_rise_margin win_rise_delay=$&win_rise_delay selb_at_sel_rise=$&selb_at_sel_rise sel_fall_delay=$&sel_fall_delay win_fall_delay=$&win_fall_delay selb_at_sel_fall=$&selb_at_sel_fall timer_peak=$&timer_peak timeout_peak=$&timeout_peak power_uw=$&power_uw"
if sel_rise_margin < 30e-12 | sel_fall_delay < 0 | sel_fall_delay > 60e-12 | timeout_peak > 0.1 | selb_at_sel_rise < 0.5 * vsupply | selb_at_sel_fall < 0.5 * vsupply
  echo "FAIL window"
  set failed = ( $failed window )
end

* reference stopped low after two injected periods
* Each window then ends on its time-out, measured from sel rising. The
* timeout output rises on the comparison limit, between a quarter and three
* quarters of the reference period from sel rising, and stays high until sel
* has fallen. The ring and div8 keep running.
let t_stop = 0.4e-9 + 3.75 * tref
set t_stop_value = $&t_stop
alterparam t_stop = $&t_stop
alterparam stop_level = 0
reset
tran 0.5p 20n 0 1p
let timeout1 = -1
let timeout2 = -1
let t_rise2 = -1
meas tran t_rise1 when v(sel)=$&vhalf rise=1 td=$t_stop_value
meas tran timeout1 trig v(sel) val=$&vhalf rise=1 td=$t_stop_value targ v(sel) val=$&vhalf fall=1 td=$t_stop_value
meas tran t_out_rise when v(timeout)=$&vhalf rise=1 td=$t_stop_value
meas tran t_out_fall when v(timeout)=$&vhalf fall=1 td=$t_stop_value
meas tran t_sel_fall when v(sel)=$&vhalf fall=1 td=$t_stop_value
let t_void = t_out_rise - t_rise1
let out_lead = t_sel_fall - t_out_rise
let out_lag = t_out_fall - t_sel_fall
meas tran timeout2 trig v(sel) val=$&vhalf rise=1 td=$&t_sel_fall targ v(sel) val=$&vhalf fall=1 td=$&t_sel_fall
meas tran t_rise2 when v(sel)=$&vhalf rise=1 td=$&t_sel_fall
let cycle = t_rise2 - t_rise1
let timeout1_ns = 1e9 * timeout1
let timeout2_ns = 1e9 * timeout2
let cycle_ns = 1e9 * cycle
set timeout1_value = $&timeout1
let void_share = t_void / tref
echo "RESULT stopped_low timeout1_ns=$&timeout1_ns timeout2_ns=$&timeout2_ns void_share=$&void_share timeout_out_lead=$&out_lead timeout_out_lag=$&out_lag window_cycle_ns=$&cycle_ns"
if timeout1 < 1.8e-9 | abs(timeout2 - timeout1) > 20e-12 | void_share < 0.25 | void_share > 0.75 | out_lead < 0 | out_lag < 0 | abs(cycle - timeout1 - 8 * tr) > tr
  echo "FAIL stopped_low"
  set failed = ( $failed stopped_low )
end

* pulse lost in the window, reference stopped high
* fbp is held low from just after sel rises, and the reference rises in the
* same window and stays high, so only the time-out can end it. A short first
* run finds the window.
let t_edge = 0.4e-9 + 5 * tref
let t_stop = t_edge + tref / 4
let to = t_edge + 0.1e-9
let from = t_edge - tref / 4
set from_value = $&from
alterparam t_stop = $&t_stop
alterparam stop_level = 1
reset
tran 0.5p $&to 0 1p
let t_open = -1
meas tran t_open when v(sel)=$&vhalf rise=1 td=$from_value
let hold_from = t_open + 5p
let hold_to = t_open + 1.5 * $timeout1_value
let to = hold_to + 1n
set hold_from_value = $&hold_from
set hold_to_value = $&hold_to
alterparam hold_start = $&hold_from
alterparam hold_end = $&hold_to
reset
tran 0.5p $&to 0 1p
let runt_timeout = -1
let fb_max = 1
meas tran runt_timeout trig v(sel) val=$&vhalf rise=1 td=$from_value targ v(sel) val=$&vhalf fall=1 td=$from_value
meas tran fb_max max v(fbp) from=$hold_from_value to=$hold_to_value
let runt_timeout_ns = 1e9 * runt_timeout
let timeout1 = $timeout1_value
echo "RESULT runt timeout_ns=$&runt_timeout_ns fbp_max=$&fb_max"
if runt_timeout < 0 | abs(runt_timeout - timeout1) > 0.05 * timeout1 | fb_max > vfb
  echo "FAIL runt"
  set failed = ( $failed runt )
end

echo "RESULT failed=$failed"
.endc

.end
