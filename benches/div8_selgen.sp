* div8 and selgen on the multiplexer, refrx and biasgen, with a behavioural ring that waits at the multiplexer

.include header.spice
.include ../../../circuits/div8.sp
.include ../../../circuits/selgen.sp
.include ../../../circuits/mux_stage.sp
.include ../../../circuits/delay_stage.sp
.include ../../../circuits/varload.sp
.include ../../../circuits/refrx.sp
.include ../../../circuits/biasgen.sp

* tref reference period, fast ring speed-up, vring the settled ring supply
* ref_delay places the reference against inj_en (t_enable). From t_stop the
* reference is held at stop_level. Between hold_start and hold_end fbp is held
* low, a pulse lost in the ring. trim is icp_trim (0 to 3), and the ring's
* stages sit at band coarse and fine with vctrl mid-range.
.param tref=1.6n fast=0.03 vring=0.58 tedge=20p
.param ref_delay=0.4n t_enable=2n t_stop=1 stop_level=0 hold_start=1 hold_end=1
.param tr={tref/8*(1-fast)}
.param loop_extra=60p
.param vhalf={vdd/2} vfb={vring/2}
.param trim=2 coarse=2 fine=4 vctrl=0.43
.param trim1={floor(trim/2)} trim0={trim-2*floor(trim/2)}
.param c1bit={floor(coarse/2)} c0bit={coarse-2*floor(coarse/2)}
.param f2bit={floor(fine/4)} f1bit={floor((fine-4*floor(fine/4))/2)} f0bit={fine-2*floor(fine/2)}

* biasgen's slow nets at their start, from the settling run
* The defaults are the tt levels at 625 MHz.
.param vring_start=0.586 drive_start=0.495 mirror_gate_start=0.271 dump_start=0.274 vref_start=0.386
.param start_start=0.586 bias_n_start=0.288 bias_p_start=0.280 mirror_start=0.358 tail_start=0.106
.param top_b_start=0.586

Vdd vdd 0 {vdd}

* codes, trim and vctrl, static behind 1 kohm
* Ideal sources straight onto these gates stopped runs at reference edges
* with "timestep too small".
Vc0 c0_source 0 {vdd*c0bit}
Rc0 c0_source c0 1k
Vc1 c1_source 0 {vdd*c1bit}
Rc1 c1_source c1 1k
Vf0 f0_source 0 {vdd*f0bit}
Rf0 f0_source f0 1k
Vf1 f1_source 0 {vdd*f1bit}
Rf1 f1_source f1 1k
Vf2 f2_source 0 {vdd*f2bit}
Rf2 f2_source f2 1k
Vctrl vctrl_source 0 {vctrl}
Rctrl vctrl_source vctrl 1k
Vtrim0 trim0_source 0 {vdd*trim0}
Rtrim0 trim0_source icp_trim0 1k
Vtrim1 trim1_source 0 {vdd*trim1}
Rtrim1 trim1_source icp_trim1 1k

* behavioural ring
* The multiplexer is the real stage, and the rest of the ring is a digital
* delay of half a ring period from its output back to the fbp driver. So the
* ring stops with fbp high when sel rises in a low phase with the reference
* low, and the reference rising edge restarts it, as in the IP. Until the delay
* has filled once the loop is held with fbp low, which also starts the
* retiming flops in their precharge phase for the operating point.
.model fb_level adc_bridge(in_low={vfb} in_high={vfb} rise_delay=0.1p fall_delay=0.1p)
.model half_ring d_buffer(rise_delay={tr/2-loop_extra} fall_delay={tr/2-loop_extra})
.model to_clock dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Amux_in [stage1p] [mux_d] fb_level
Aline mux_d line_d half_ring
Aclock [line_d] [line_out] to_clock
Bclkp clkp_source 0 V = time < {tr/2+20p} ? {vdd} : ( time > {hold_start} && time < {hold_end} ? {vdd} : v(line_out) )
Bclkn clkn_source 0 V = {vdd} - v(clkp_source)
* 1 kohm in front of the last stage's gates, as the B sources alone into them
* stopped runs with "timestep too small"
Rclkp clkp_source clkp 1k
Rclkn clkn_source clkn 1k

* ring stages on vring: the multiplexer, the first delay stage as its load,
* and a delay stage that drives fbp and fbn as the last stage does
Xmux fbp fbn refp refn sel selb stage1p stage1n c0 c1 vring vdd 0 mux_stage
Xdelay1 stage1n stage1p stage2p stage2n c0 c1 vdd 0 vdd 0 vring vdd 0 delay_stage
Xlast clkn clkp fbp fbn c0 c1 vdd 0 vdd 0 vring vdd 0 delay_stage
Xload1p stage1p vctrl f0 f1 f2 vdd 0 varload
Xload1n stage1n vctrl f0 f1 f2 vdd 0 varload
Xload4p fbp vctrl f0 f1 f2 vdd 0 varload
Xload4n fbn vctrl f0 f1 f2 vdd 0 varload
* the fourth stage's current, 45 uA, and while the ring is held for the
* settling run, that of the three stages here (rheld)
.param rheld=1e12
Rring vring 0 13k
Rheld vring 0 {rheld}

* pfd and outbuf inputs on the ring nodes, two nfin=2 pairs a side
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

* reference, 50 ohm source with 20 ps edges, through refrx
Vrefa refa 0 PULSE(0 {vdd} {ref_delay-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Bref refsrc 0 V = time < {t_stop} ? v(refa) : {stop_level*vdd}
Rref refsrc ref_in 50
Xrefrx ref_in refp refn vring vdd 0 refrx
* pfd input on refp
Nmn_lr loadr refp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lr loadr refp vdd vdd pmos_lvt nfin=2 l=21n

* bias, with a copy of cpump's input diode on iref
Xbias refp sel fbp icp_trim0 icp_trim1 iref itimer vring vdd 0 biasgen
Nmp_iref iref iref vdd vdd pmos_lvt nfin=32 l=84n

* injection enable, raised at t_enable
Venable ensrc_source 0 PWL(0 0 {t_enable} 0 {t_enable+20p} {vdd})
Renable ensrc_source ensrc 1k
Nmn_e1 enmid ensrc 0 0 nmos_lvt nfin=1 l=21n
Nmp_e1 enmid ensrc vdd vdd pmos_lvt nfin=1 l=21n
Nmn_e2 inj_en enmid 0 0 nmos_lvt nfin=1 l=21n
Nmp_e2 inj_en enmid vdd vdd pmos_lvt nfin=1 l=21n

* blocks under test
Vdut vdut 0 {vdd}
Xdiv fbp sel d7 q vdut 0 div8
Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdut 0 selgen

* detector window, time-out and logic input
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
Cw_refn refn 0 {cwire}
Cw_stage1p stage1p 0 {cwire}
Cw_stage1n stage1n 0 {cwire}
Cw_stage2p stage2p 0 {cwire}
Cw_stage2n stage2n 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_selb selb 0 {cwire}
Cw_win win 0 {cwire}
Cw_timeout timeout 0 {cwire}
Cw_d7 d7 0 {cwire}
Cw_q q 0 {cwire}
Cw_inj inj_en 0 {cwire}
Cw_iref iref 0 {cwire}
Cw_itimer itimer 0 {cwire}
Cw_loadp1 loadp1 0 {cwire}
Cw_loadp2 loadp2 0 {cwire}
Cw_loadn1 loadn1 0 {cwire}
Cw_loadn2 loadn2 0 {cwire}
Cw_loadn3 loadn3 0 {cwire}
Cw_loadr loadr 0 {cwire}
Cw_loadw loadw 0 {cwire}
Cw_loadt loadt 0 {cwire}
Cw_loadq loadq 0 {cwire}

* counter at its start state, select low, injection off
.ic v(xdiv.q0)=0 v(xdiv.q1)={vdd} v(xdiv.q2)=0 v(xdiv.q3)={vdd}
.ic v(xsel.latch)=0 v(xsel.latchb)={vdd} v(xsel.enable)=0 v(xsel.enhalf)={vdd}
.ic v(xsel.armed)=0 v(xsel.started)=0 v(xsel.first)=0 v(xsel.timer)=0
* biasgen as it was at the same reference phase in the settling run
.ic v(vring)={vring_start} v(xbias.drive)={drive_start} v(xbias.mirror_gate)={mirror_gate_start}
.ic v(xbias.dump)={dump_start} v(xbias.top_a)={dump_start} v(xbias.top_b)={top_b_start}
.ic v(xbias.vref)={vref_start} v(xbias.start)={start_start} v(xbias.bias_n)={bias_n_start}
.ic v(xbias.bias_p)={bias_p_start} v(xbias.mirror)={mirror_start} v(xbias.tail)={tail_start}

.option method=trap
.csparam tref={tref} tr={tr} fast={fast} loop_extra={loop_extra} vhalf={vhalf} vfb={vfb} vsupply={vdd} trim={trim}

.control
set noaskquit
set failed = none

* A transient that ngspice aborts is run once more at a finer step, and fails
* if that stops short too.

* run options: -D bench_tref=3.2e-9 -D bench_trim=0 for another reference and
* trim, -D limit_only for the calibration and the stopped-low case alone
if $?bench_tref
  alterparam tref = $bench_tref
end
if $?bench_trim
  alterparam trim = $bench_trim
end
let only_limit = 0
if $?limit_only
  let only_limit = 1
end

* biasgen settling, ring held
* The switched-capacitor bias takes tens of reference periods to settle, which
* every run can't afford. It settles here once at a coarse step, and every
* later run starts from its levels at the same reference phase, a whole
* number of periods in. The ring is held with fbp low, and rheld draws its
* current meanwhile, so vring hardly moves when it starts. The settling is
* counted in periods, as each period moves one packet of charge, and it fails
* if itimer or vring still drift over the last 16.
alterparam t_enable=1
alterparam hold_start=0
alterparam rheld=4.4k
reset
let periods = 96
let t_snap = periods * tref
let t_early = t_snap - 16 * tref
let t_end = t_snap + 0.1e-9
tran 5p $&t_end 0 5p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry settle stopped_at=$&t_last"
  tran 2p $&t_end 0 2p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL settle aborted"
  set failed = ( $failed settle_aborted )
end
let snap_vring = -1
let snap_drive = -1
let snap_mirror_gate = -1
let snap_dump = -1
let snap_vref = -1
let snap_start = -1
let snap_bias_n = -1
let snap_bias_p = -1
let snap_mirror = -1
let snap_tail = -1
let snap_top_b = -1
let snap_itimer = -1
let itimer_early = -1
let vring_early = -1
meas tran snap_vring find v(vring) at=$&t_snap
meas tran snap_drive find v(xbias.drive) at=$&t_snap
meas tran snap_mirror_gate find v(xbias.mirror_gate) at=$&t_snap
meas tran snap_dump find v(xbias.dump) at=$&t_snap
meas tran snap_vref find v(xbias.vref) at=$&t_snap
meas tran snap_start find v(xbias.start) at=$&t_snap
meas tran snap_bias_n find v(xbias.bias_n) at=$&t_snap
meas tran snap_bias_p find v(xbias.bias_p) at=$&t_snap
meas tran snap_mirror find v(xbias.mirror) at=$&t_snap
meas tran snap_tail find v(xbias.tail) at=$&t_snap
meas tran snap_top_b find v(xbias.top_b) at=$&t_snap
meas tran snap_itimer find v(itimer) at=$&t_snap
meas tran itimer_early find v(itimer) at=$&t_early
meas tran vring_early find v(vring) at=$&t_early
let itimer_drift_mv = 1e3 * (snap_itimer - itimer_early)
let vring_drift_mv = 1e3 * (snap_vring - vring_early)
echo "RESULT settle trim=$&trim tref=$&tref periods=$&periods vring=$&snap_vring mirror_gate=$&snap_mirror_gate itimer=$&snap_itimer itimer_drift_16_periods_mv=$&itimer_drift_mv vring_drift_16_periods_mv=$&vring_drift_mv"
if snap_vring lt 0 | snap_drive lt 0 | snap_mirror_gate lt 0 | snap_dump lt 0 | snap_vref lt 0 | snap_start lt 0 | snap_bias_n lt 0 | snap_bias_p lt 0 | snap_mirror lt 0 | snap_tail lt 0 | snap_top_b lt 0 | snap_itimer lt 0 | itimer_early lt 0 | vring_early lt 0 | abs(itimer_drift_mv) gt 0.5 | abs(vring_drift_mv) gt 0.5
  echo "FAIL settle"
  set failed = ( $failed settle )
end
alterparam vring = $&snap_vring
alterparam vring_start = $&snap_vring
alterparam drive_start = $&snap_drive
alterparam mirror_gate_start = $&snap_mirror_gate
alterparam dump_start = $&snap_dump
alterparam vref_start = $&snap_vref
alterparam start_start = $&snap_start
alterparam bias_n_start = $&snap_bias_n
alterparam bias_p_start = $&snap_bias_p
alterparam mirror_start = $&snap_mirror
alterparam tail_start = $&snap_tail
alterparam top_b_start = $&snap_top_b
alterparam hold_start=1
alterparam rheld=1e12

* ring calibration, injection off
* The line delay is trimmed so that eight ring periods are (1 - fast) tref.
* One secant step left the ring 0.4% off at tt, because the multiplexer's
* own delay moves with the line's, so the trim is taken twice.
alterparam t_enable=6n
* Each tran makes a new current plot, so the trim is carried in variables.
set extra_value = "$&loop_extra"
set pass_value = 1
repeat 2
reset
let t_end = 0.5e-9 + 2.5 * tref
tran 0.5p $&t_end 0 1p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry calibrate stopped_at=$&t_last"
  tran 0.2p $&t_end 0 0.5p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL calibrate aborted"
  set failed = ( $failed calibrate_aborted )
end
let ring_period = -1
meas tran ring_period trig v(fbp) val=$&vfb rise=10 targ v(fbp) val=$&vfb rise=18
if ring_period lt 0
  echo "FAIL calibrate"
  set failed = ( $failed calibrate )
end
let vring_low = -1
let vring_high = -1
meas tran vring_low min v(vring) from=0 to=$&t_end
meas tran vring_high max v(vring) from=0 to=$&t_end
let start_mv = 1e3 * (vring_high - vring_low)
let extra = $extra_value + (ring_period / 8 - tr) / 2
echo "RESULT calibrate pass=$pass_value vring_span_mv=$&start_mv loop_extra=$&extra"
alterparam loop_extra = $&extra
set extra_value = "$&extra"
let next_pass = $pass_value + 1
set pass_value = "$&next_pass"
end
set loop_extra_value = $extra_value

if only_limit eq 0

* free ring: no select, divided clock at eight ring periods
reset
let t_end = 6e-9
tran 0.5p $&t_end 0 1p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry free stopped_at=$&t_last"
  tran 0.2p $&t_end 0 0.5p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL free aborted"
  set failed = ( $failed free_aborted )
end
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
  let t_end = 8e-9
  tran 0.5p $&t_end 0 1p
  let t_last = time[length(time) - 1]
  if t_last lt t_end - 1e-12
    echo "RESULT retry first stopped_at=$&t_last"
    tran 0.2p $&t_end 0 0.5p
    let t_last = time[length(time) - 1]
  end
  if t_last lt t_end - 1e-12
    echo "FAIL first aborted"
    set failed = ( $failed first_aborted )
  end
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
  meas tran t_ref_fall when v(refp)=$&vfb fall=1 td=$&from
  let from = t_sel - 0.75 * tr
  meas tran t_fb_fall when v(fbp)=$&vfb fall=1 td=$&from
  meas tran fb_at_sel find v(fbp) at=$&t_sel
  meas tran t_ref_rise when v(refp)=$&vfb rise=1 td=$&t_sel
  meas tran t_sel_fall when v(sel)=$&vhalf fall=1 td=$&t_sel
  meas tran fb_at_ref find v(fbp) at=$&t_ref_rise
  meas tran t_ref2_rise when v(refp)=$&vfb rise=1 td=$&t_sel_fall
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
let t_end = 8e-9
tran 0.5p $&t_end 0 1p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry window stopped_at=$&t_last"
  tran 0.2p $&t_end 0 0.5p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL window aborted"
  set failed = ( $failed window_aborted )
end
meas tran t_first_fall when v(sel)=$&vhalf fall=1 td=2n
meas tran t_inj when v(fbp)=$&vfb fall=1 td=$&t_first_fall
* Edges are counted from just before the injected fb fall, which follows
* the first window's sel fall by less than a quarter of a ring period.
let from = t_inj - 5p
meas tran d7_delay trig v(fbp) val=$&vfb rise=7 td=$&from targ v(d7) val=$&vhalf rise=1 td=$&from
meas tran sel_rise_delay trig v(fbp) val=$&vfb fall=8 td=$&from targ v(sel) val=$&vhalf rise=1 td=$&from
meas tran sel_rise_margin trig v(sel) val=$&vhalf rise=1 td=$&from targ v(fbp) val=$&vfb rise=8 td=$&from
meas tran win_rise_delay trig v(fbp) val=$&vfb fall=8 td=$&from targ v(win) val=$&vhalf rise=1 td=$&from
* sel and selb must cross together at both ends of the window: a gap with both
* pull-ups off lets the high output share charge with the idle path (12.4 ps of
* skew stretched the opening cycle 0.67 ps in select_crossing.sp, so 2 ps costs
* about 0.1 ps).
meas tran t_sel_rise when v(sel)=$&vhalf rise=1 td=$&from
meas tran t_selb_fall when v(selb)=$&vhalf fall=1 td=$&from
meas tran t_ref when v(refp)=$&vfb rise=1 td=$&from
meas tran t_sel_fall when v(sel)=$&vhalf fall=1 td=$&from
meas tran t_win_fall when v(win)=$&vhalf fall=1 td=$&from
meas tran t_selb_rise when v(selb)=$&vhalf rise=1 td=$&t_selb_fall
let open_skew = t_selb_fall - t_sel_rise
let close_skew = t_selb_rise - t_sel_fall
let sel_fall_delay = t_sel_fall - t_ref
let win_fall_delay = t_win_fall - t_ref
let to = t_sel_fall
meas tran timer_peak max v(xsel.timer) from=$&from to=$&to
meas tran timeout_peak max v(timeout) from=$&from to=$&to
meas tran i_dut avg i(Vdut) from=6.8n to=8n
let power_uw = -1e6 * i_dut * vsupply
echo "RESULT window d7_delay=$&d7_delay sel_rise_delay=$&sel_rise_delay sel_rise_margin=$&sel_rise_margin win_rise_delay=$&win_rise_delay open_skew=$&open_skew sel_fall_delay=$&sel_fall_delay win_fall_delay=$&win_fall_delay close_skew=$&close_skew timer_peak=$&timer_peak timeout_peak=$&timeout_peak power_uw=$&power_uw"
if sel_rise_margin < 30e-12 | sel_fall_delay < 0 | sel_fall_delay > 60e-12 | timeout_peak > 0.1 | abs(open_skew) > 2e-12 | abs(close_skew) > 2e-12
  echo "FAIL window"
  set failed = ( $failed window )
end

end

* reference stopped low after two injected periods
* Each window then ends on its time-out, measured from sel rising. The
* timeout output rises on the comparison limit, between a quarter and three
* quarters of the reference period from sel rising, and stays high until sel
* has fallen. The ring and div8 keep running.
alterparam t_enable=2n
let t_stop = 0.4e-9 + 3.75 * tref
set t_stop_value = $&t_stop
alterparam t_stop = $&t_stop
alterparam stop_level = 0
reset
let t_end = t_stop + 3 * tref + 8.5e-9
tran 0.5p $&t_end 0 1p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry stopped_low stopped_at=$&t_last"
  tran 0.2p $&t_end 0 0.5p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL stopped_low aborted"
  set failed = ( $failed stopped_low_aborted )
end
let timeout1 = -1
let timeout2 = -1
let t_rise1 = -1
let t_rise2 = -1
let t_out_rise = -1
let t_out_fall = -1
let t_sel_fall = -1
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
let void_ns = 1e9 * t_void
let void_clear_ns = 1e9 * (tref - t_void)
echo "RESULT limit trim=$&trim tref=$&tref void_share=$&void_share void_ns=$&void_ns void_clear_ns=$&void_clear_ns"
echo "RESULT stopped_low timeout1_ns=$&timeout1_ns timeout2_ns=$&timeout2_ns void_share=$&void_share timeout_out_lead=$&out_lead timeout_out_lag=$&out_lag window_cycle_ns=$&cycle_ns"
if t_rise1 < 0 | t_out_rise < 0 | timeout1 < 1.8e-9 | abs(timeout2 - timeout1) > 20e-12 | void_share < 0.25 | void_share > 0.75 | out_lead < 0 | out_lag < 0 | abs(cycle - timeout1 - 8 * tr) > tr
  echo "FAIL stopped_low"
  set failed = ( $failed stopped_low )
end

if only_limit eq 0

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
let t_end = to
tran 0.5p $&t_end 0 1p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry runt_find stopped_at=$&t_last"
  tran 0.2p $&t_end 0 0.5p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL runt_find aborted"
  set failed = ( $failed runt_find_aborted )
end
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
let t_end = to
tran 0.5p $&t_end 0 1p
let t_last = time[length(time) - 1]
if t_last lt t_end - 1e-12
  echo "RESULT retry runt stopped_at=$&t_last"
  tran 0.2p $&t_end 0 0.5p
  let t_last = time[length(time) - 1]
end
if t_last lt t_end - 1e-12
  echo "FAIL runt aborted"
  set failed = ( $failed runt_aborted )
end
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

end

echo "RESULT failed=$failed"
.endc

.end
