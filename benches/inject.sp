* injection of the reference through refrx into the ring at fixed codes, capture or emulated lock

.include header.spice
.include ../../../circuits/varload.sp
.include ../../../circuits/delay_stage.sp
.include ../../../circuits/mux_stage.sp
.include ../../../circuits/ringstart.sp
.include ../../../circuits/ring.sp
.include ../../../circuits/div8.sp
.include ../../../circuits/selgen.sp
.include ../../../circuits/pfd.sp
.include ../../../circuits/refrx.sp

* codes, starting vctrl, reference period and periods checked
.param coarse=3 fine=3 vctrl=0.5 vring=0.58
.param tref=1.6n periods=6 tedge=20p
.param c1bit={floor(coarse/2)} c0bit={coarse-2*floor(coarse/2)}
.param f2bit={floor(fine/4)} f1bit={floor((fine-4*floor(fine/4))/2)}
.param f0bit={fine-2*floor(fine/2)}
.param vhalf={vdd/2} vfb={vring/2} vrefmid={vring/2}

* The free runs search vctrl with injection off until eight ring periods are
* (1 - fast) tref, and the last one finds the ring's own eighth rising edge.
* capture=1 raises inj_en at t_enable with the ring running free, the pump
* off and the detector held in reset, and checks capture_periods reference
* edges. capture=0 is the emulated lock: fast is zero, injection is on from
* the start and the first reference edge is put on the ring's own eighth edge.
.param capture=1 fast=0.03 t_enable=2n capture_periods=4
.param inject=0 tfirst=1n

Vdd vdd 0 {vdd}
Vring vring 0 {vring}
Vctrl vctrl 0 {vctrl}

* codes, static behind a driver resistance
Rc0 c0 c0src 1k
Vc0 c0src 0 {vdd*c0bit}
Rc1 c1 c1src 1k
Vc1 c1src 0 {vdd*c1bit}
Rf0 f0 f0src 1k
Vf0 f0src 0 {vdd*f0bit}
Rf1 f1 f1src 1k
Vf1 f1src 0 {vdd*f1bit}
Rf2 f2 f2src 1k
Vf2 f2src 0 {vdd*f2bit}

* reference, 50 ohm source with 20 ps edges
Vref refsrc 0 PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc ref_in 50
Xrefrx ref_in refp refn vring vdd 0 refrx

* injection enable from a logic inverter, raised at t_enable in a capture run
Venable ensrc 0 PWL(0 {vdd*(1-inject*(1-capture))} {t_enable} {vdd*(1-inject*(1-capture))} {t_enable+20p} {vdd*(1-inject)})
Nmn_e inj_en ensrc 0 0 nmos_lvt nfin=1 l=21n
Nmp_e inj_en ensrc vdd vdd pmos_lvt nfin=1 l=21n

* ring, counter, select window and detector
Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd 0 ring
Xdiv fbp sel d7 q vdd 0 div8
Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdd 0 selgen
* timer unit, half of a pump reference 0 to 6% above biasgen's iref at the reset
* trim at tt, ss and ff (benches/biasgen_iref.sp)
Itimer_bench itimer 0 {0.5*cscale*(1.3u+11.7u*1.6n/tref)}
Cw_itimer itimer 0 {cwire}
Xpfd refp fbp win cp_en timeout up upb dn dnb in_window vdd 0 pfd

* pump enable, low in a capture run
Rcp_en cp_en cp_en_src 1k
Vcp_en cp_en_src 0 {vdd*(1-capture)}

* biasgen reference input, its first inverter
Nmn_bias loadbias refp 0 0 nmos_lvt nfin=4 l=21n
Nmp_bias loadbias refp vdd vdd pmos_lvt nfin=4 l=21n

* output buffer inputs, one nfin=2 pair each
Nmn_obp loadobp fbp 0 0 nmos_lvt nfin=2 l=21n
Nmp_obp loadobp fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_obn loadobn fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_obn loadobn fbn vdd vdd pmos_lvt nfin=2 l=21n

* dummies on fbn for the div8 and pfd inputs, which read fbp only
Nmn_dd loaddd fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_dd loaddd fbn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_dp loaddp fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_dp loaddp fbn vdd vdd pmos_lvt nfin=2 l=21n

* pump switch gates and logic input
Nmn_up loadup up 0 0 nmos_lvt nfin=2 l=21n
Nmp_up loadup up vdd vdd pmos_lvt nfin=2 l=21n
Nmn_upb loadupb upb 0 0 nmos_lvt nfin=2 l=21n
Nmp_upb loadupb upb vdd vdd pmos_lvt nfin=2 l=21n
Nmn_dn loaddn dn 0 0 nmos_lvt nfin=2 l=21n
Nmp_dn loaddn dn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_dnb loaddnb dnb 0 0 nmos_lvt nfin=2 l=21n
Nmp_dnb loaddnb dnb vdd vdd pmos_lvt nfin=2 l=21n
Nmn_q loadq q 0 0 nmos_lvt nfin=1 l=21n
Nmp_q loadq q vdd vdd pmos_lvt nfin=1 l=21n
Nmn_w loadw in_window 0 0 nmos_lvt nfin=1 l=21n
Nmp_w loadw in_window vdd vdd pmos_lvt nfin=1 l=21n

* wire loads
Cw_ref_in ref_in 0 {cwire}
Cw_fbp fbp 0 {cwire}
Cw_fbn fbn 0 {cwire}
Cw_refp refp 0 {cwire}
Cw_refn refn 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_selb selb 0 {cwire}
Cw_win win 0 {cwire}
Cw_timeout timeout 0 {cwire}
Cw_d7 d7 0 {cwire}
Cw_q q 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_in_window in_window 0 {cwire}

* ring from a broken state, counter at its start state, select low
.ic v(fbp)=0 v(fbn)={vring} v(xring.stage1n)={vring} v(xring.stage1p)=0 v(xring.stage2p)={vring} v(xring.stage2n)=0
.ic v(xdiv.q0)=0 v(xdiv.q1)={vdd} v(xdiv.q2)=0 v(xdiv.q3)={vdd}
* In the emulated lock the select logic starts as after its first window.
.ic v(xsel.latch)=0 v(xsel.latchb)={vdd} v(xsel.timer)=0 v(xsel.first)=0
.ic v(xsel.enable)={vdd*inject*(1-capture)} v(xsel.enhalf)={vdd*(1-inject*(1-capture))}
.ic v(xsel.armed)={vdd*inject*(1-capture)} v(xsel.started)={vdd*inject*(1-capture)}

.option method=trap
.csparam vhalf={vhalf} vfb={vfb} vrefmid={vrefmid} tref={tref} periods={periods}
.csparam tfirst={tfirst} vctrl_start={vctrl} capture={capture} fast={fast} t_enable={t_enable}
.csparam capture_periods={capture_periods}

.control

* vctrl search, free ring
* Secant steps on the mean of eight periods, five runs at most. The first step
* assumes 0.1 ps/mV, about the ring's gain at 5 GHz.
let target = (1 - fast) * tref / 8
if capture = 0
  let target = tref / 8
end
let tfree = 2.5 * tref
let v_now = vctrl_start
let v_last = 0
let p_last = 0
let runs = 0
while runs < 5
  alterparam vctrl = $&v_now
  reset
  tran 0.5p $&tfree 0 1p
  meas tran t_own8 when v(fbp)=$&vfb rise=8
  meas tran t_own16 when v(fbp)=$&vfb rise=16
  let free_period = (t_own16 - t_own8) / 8
  let free_offset_pct = 100 * (free_period - target) / target
  echo "search vctrl $&v_now free_period $&free_period offset_pct $&free_offset_pct"
  let vctrl_found = v_now
  let runs = runs + 1
  if abs(free_offset_pct) < 0.1
    break
  end
  if runs = 1
    let slope = 0.1e-9
  else
    let slope = (free_period - p_last) / (v_now - v_last)
  end
  let v_last = v_now
  let p_last = free_period
  let v_now = v_now - (free_period - target) / slope
end

* reference latency through refrx, from the free run
meas tran t_ref_free when v(refp)=$&vrefmid rise=1
let ref_latency = t_ref_free - tfirst
let tnext = t_own8 - ref_latency
let fast_pct = 100 * (1 - 8 * free_period / tref)
print vctrl_found free_period free_offset_pct fast_pct ref_latency
set free_period_value = $&free_period
set fast_value = $&fast_pct

* edge rates at the multiplexer inputs, 20 to 80% of each swing
let fb_low = 0.4 * vfb
let fb_high = 1.6 * vfb
let ref_low = 0.4 * vrefmid
let ref_high = 1.6 * vrefmid
meas tran fbp_rise trig v(fbp) val=$&fb_low rise=10 targ v(fbp) val=$&fb_high rise=10
meas tran fbp_fall trig v(fbp) val=$&fb_high fall=10 targ v(fbp) val=$&fb_low fall=10
meas tran fbn_fall trig v(fbn) val=$&fb_high fall=10 targ v(fbn) val=$&fb_low fall=10
meas tran refp_rise trig v(refp) val=$&ref_low rise=1 targ v(refp) val=$&ref_high rise=1
meas tran refp_fall trig v(refp) val=$&ref_high fall=1 targ v(refp) val=$&ref_low fall=1
meas tran refn_fall trig v(refn) val=$&ref_high fall=1 targ v(refn) val=$&ref_low fall=1
let from = tfree / 2
meas tran fbp_top max v(fbp) from=$&from to=$&tfree
meas tran refp_top max v(refp) from=$&from to=$&tfree
meas tran refn_top max v(refn) from=$&from to=$&tfree
meas tran tp_rise when v(refp)=$&vrefmid rise=1
meas tran tn_fall when v(refn)=$&vrefmid fall=1
let fbp_rise_ps = fbp_rise * 1e12
let fbp_fall_ps = fbp_fall * 1e12
let fbn_fall_ps = fbn_fall * 1e12
let refp_rise_ps = refp_rise * 1e12
let refp_fall_ps = refp_fall * 1e12
let refn_fall_ps = refn_fall * 1e12
let ref_skew_ps = (tp_rise - tn_fall) * 1e12
print fbp_rise_ps fbp_fall_ps fbn_fall_ps refp_rise_ps refp_fall_ps refn_fall_ps ref_skew_ps
print fbp_top refp_top refn_top
echo "first reference edge at $&tnext"

if capture = 1

* capture: inj_en raised with the ring running free
* The reference keeps the phase of the search runs. The first window must
* open on an fb falling edge within two ring periods of a reference falling
* edge and close on the next reference rising edge. Every later reference
* edge must fall in a window, with eight ring rising edges between
* neighbouring reference edges and sel falling at least 20 ps before the
* injected edge reaches fbp.
alterparam inject = 1
reset
let tstop = t_enable + (capture_periods + 2.5) * tref
tran 0.5p $&tstop 0 0.5p
let free_period = $free_period_value
let tstop = t_enable + (capture_periods + 2.5) * tref
set failed = none

let t_sel = -1
let t_ref_fall = -1
let t_fb_fall = -1
meas tran t_sel when v(sel)=$&vhalf rise=1 td=$&t_enable
let from = t_sel - tref
meas tran t_ref_fall when v(refp)=$&vrefmid fall=1 td=$&from
let from = t_sel - 0.75 * free_period
meas tran t_fb_fall when v(fbp)=$&vfb fall=1 td=$&from
let after_fall = t_sel - t_ref_fall
let open_delay = t_sel - t_fb_fall
echo "RESULT first after_ref_fall=$&after_fall open_delay=$&open_delay"
if t_sel < 0 | t_ref_fall > t_sel | after_fall > 2 * free_period | open_delay < 0 | open_delay > 60e-12
  echo "FAIL first window"
  set failed = ( $failed first_window )
end

* per reference edge, from the one that closes the first window
let k = 1
let t_ref = t_sel
let wait_min = 1
let wait_max = -1
let launch_min = 1
let launch_max = -1
while k <= capture_periods
  let from = t_ref + 1p
  let t_ref = -1
  let t_next = -1
  let t_close = -1
  let t_launch = -1
  let t_eighth = 1
  let t_ninth = -1
  let sel_at_ref = -1
  meas tran t_ref when v(refp)=$&vrefmid rise=1 td=$&from
  let from = t_ref + 1p
  meas tran t_next when v(refp)=$&vrefmid rise=1 td=$&from
  meas tran sel_at_ref find v(sel) at=$&t_ref
  meas tran t_close when v(sel)=$&vhalf fall=1 td=$&t_ref
  meas tran t_launch when v(fbp)=$&vfb fall=1 td=$&t_ref
  meas tran t_eighth when v(fbp)=$&vfb rise=8 td=$&t_ref
  meas tran t_ninth when v(fbp)=$&vfb rise=9 td=$&t_ref
  let close = t_close - t_ref
  let launch = t_launch - t_ref
  let wait = t_next - t_eighth
  echo "RESULT period $&k close_delay=$&close launch=$&launch wait=$&wait sel_at_ref=$&sel_at_ref"
  if sel_at_ref < vhalf | close < 0 | close > launch - 20e-12 | t_eighth > t_next | t_ninth < t_next
    echo "FAIL period $&k"
    set failed = ( $failed period_$&k )
  end
  if wait < wait_min
    let wait_min = wait
  end
  if wait > wait_max
    let wait_max = wait
  end
  if launch < launch_min
    let launch_min = launch
  end
  if launch > launch_max
    let launch_max = launch
  end
  let k = k + 1
end
let launch_spread = launch_max - launch_min
echo "RESULT capture wait_min=$&wait_min wait_max=$&wait_max launch_min=$&launch_min launch_spread=$&launch_spread"
* The first period after the long first hold launches 2 to 4 ps late. A
* missed reference edge moves the launch by tens of ps.
if launch_spread > 10e-12
  echo "FAIL launch"
  set failed = ( $failed launch )
end

* detector held in reset, no pump pulses
meas tran up_peak max v(up) from=$&t_enable to=$&tstop
meas tran dn_peak max v(dn) from=$&t_enable to=$&tstop
echo "RESULT detector up_peak_v=$&up_peak dn_peak_v=$&dn_peak"
if up_peak > 0.1 | dn_peak > 0.1
  echo "FAIL detector"
  set failed = ( $failed detector )
end

* narrowest fbp phase from inj_en on, against the free half period
let from = t_enable
let t_last = -1
let high_min = 1
let low_min = 1
let t_cross = t_enable
while t_cross < tstop - free_period
  let t_cross = 1
  meas tran t_cross when v(fbp)=$&vfb cross=1 td=$&from
  if t_cross < 1
    let probe = t_cross + 2p
    meas tran level_after find v(fbp) at=$&probe
    if t_last > 0
      let width = t_cross - t_last
      if level_after > vfb
        if width < high_min
          let high_min = width
        end
      else
        if width < low_min
          let low_min = width
        end
      end
    end
    let t_last = t_cross
  end
  let from = t_cross + 2p
end
let high_min_pct = 200 * high_min / free_period
let low_min_pct = 200 * low_min / free_period
echo "RESULT pulses high_min_pct=$&high_min_pct low_min_pct=$&low_min_pct"
if high_min_pct < 80 | low_min_pct < 80
  echo "FAIL pulses"
  set failed = ( $failed pulses )
end
echo "RESULT failed=$failed"

else

* injected ring
alterparam inject = 1
alterparam tfirst = $&tnext
reset
let tstop = tnext + (periods + 0.5) * tref

* The injected run at ff aborted with a 1 ps step (timestep too small in a
* varload), so this one runs at 0.5 ps.
tran 0.5p $&tstop 0 0.5p

* per reference period
* The offset is the time from the reference edge to the first ring edge it
* launches, less the mean of the seven ring periods that follow. The error is
* the ring's own eighth edge against the reference, at fbp/refp and at the
* detector's gated clocks. Period 1 is placed at zero error by the free run,
* so the means use periods 2 on.
let k = 1
let offset_sum = 0
let offset_min = 1
let offset_max = -1
let e_sum = 0
let e_detector_sum = 0
while k <= periods
  let n8 = 8 * k
  let n9 = n8 + 1
  let n16 = n8 + 8
  meas tran t_ref when v(refp)=$&vrefmid rise=$&k
  meas tran t_own when v(fbp)=$&vfb rise=$&n8
  meas tran t_launched when v(fbp)=$&vfb rise=$&n9
  meas tran t_last when v(fbp)=$&vfb rise=$&n16
  let window_start = t_ref - tref / 8
  meas tran t_ref_gated when v(xpfd.ref_gated)=$&vhalf rise=1 td=$&window_start
  meas tran t_fb_gated when v(xpfd.fb_gated)=$&vhalf rise=1 td=$&window_start
  let after = t_launched - t_ref
  let own_mean = (t_last - t_launched) / 7
  let offset = after - own_mean
  let e = t_own - t_ref
  let e_detector = t_fb_gated - t_ref_gated
  echo "period $&k offset $&offset after $&after own_mean $&own_mean e $&e e_detector $&e_detector"
  if k > 1
    let offset_sum = offset_sum + offset
    let e_sum = e_sum + e
    let e_detector_sum = e_detector_sum + e_detector
    if offset > offset_max
      let offset_max = offset
    end
    if offset < offset_min
      let offset_min = offset
    end
  end
  let k = k + 1
end
let offset_ps = 1e12 * offset_sum / (periods - 1)
let offset_min_ps = 1e12 * offset_min
let offset_max_ps = 1e12 * offset_max
let e_ps = 1e12 * e_sum / (periods - 1)
let e_detector_ps = 1e12 * e_detector_sum / (periods - 1)

* error left in lock
* The loop holds the detector's error at zero, not the error at fbp, so the
* odd period in lock is off by the offset plus the gap between the two views.
let locked_ps = offset_ps + e_detector_ps - e_ps
print offset_ps offset_min_ps offset_max_ps e_ps e_detector_ps locked_ps

* ring edges for the spur
set wr_singlescale
set wr_vecnames
wrdata inject_edges.txt v(fbp) v(refp) v(fbn) v(refn) v(xring.stage1p) v(xring.stage1n) v(sel)
end
.endc

.end
