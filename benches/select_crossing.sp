* select crossing in an emulated lock: ring, div8, selgen, refrx and pfd, injected periods against free ones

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

* band, starting vctrl and the ring supply of the tt lock run
* lock_skew places the first reference edge after the ring's own eighth edge
* at fbp, where the detector and pump hold it in lock at tt (their parts of
* the spur deck without draws, -3.09 and +0.71 ps).
.param coarse=3 fine=0 vctrl=0.466 vring=0.587
.param tref=1.6n periods=3 tedge=20p lock_skew=2.4p
.param c1bit={floor(coarse/2)} c0bit={coarse-2*floor(coarse/2)}
.param f2bit={floor(fine/4)} f1bit={floor((fine-4*floor(fine/4))/2)}
.param f0bit={fine-2*floor(fine/2)}
.param vhalf={vdd/2} vfb={vring/2}
.param inject=0 tfirst=1n

Vdd vdd 0 {vdd}
Vring vring 0 {vring}
Vctrl vctrl 0 {vctrl}

* codes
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

* injection enable from a logic inverter, high from the start in the injected run
Venable ensrc 0 {vdd*(1-inject)}
Nmn_e inj_en ensrc 0 0 nmos_lvt nfin=1 l=21n
Nmp_e inj_en ensrc vdd vdd pmos_lvt nfin=1 l=21n

* ring, counter, select window and detector
Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd 0 ring
Xdiv fbp sel d7 q vdd 0 div8
Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdd 0 selgen
Itimer_bench itimer 0 {0.5*cscale*(1.3u+11.7u*1.6n/tref)}
Cw_itimer itimer 0 {cwire}
Xpfd refp fbp win vdd timeout up upb dn dnb in_window vdd 0 pfd

* readers outside these blocks
Nmn_bias loadbias refp 0 0 nmos_lvt nfin=4 l=21n
Nmp_bias loadbias refp vdd vdd pmos_lvt nfin=4 l=21n
Nmn_obp loadobp fbp 0 0 nmos_lvt nfin=2 l=21n
Nmp_obp loadobp fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_obn loadobn fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_obn loadobn fbn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_dd loaddd fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_dd loaddd fbn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_dp loaddp fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_dp loaddp fbn vdd vdd pmos_lvt nfin=2 l=21n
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

* ring from one wavefront, counter at its start state, select logic as after its first window
.ic v(fbp)=0 v(fbn)={vring} v(xring.stage1n)={vring} v(xring.stage1p)=0 v(xring.stage2p)={vring} v(xring.stage2n)=0
.ic v(xdiv.q0)=0 v(xdiv.q1)={vdd} v(xdiv.q2)=0 v(xdiv.q3)={vdd}
.ic v(xsel.latch)=0 v(xsel.latchb)={vdd} v(xsel.timer)=0 v(xsel.first)=0
.ic v(xsel.enable)={vdd*inject} v(xsel.enhalf)={vdd*(1-inject)}
.ic v(xsel.armed)={vdd*inject} v(xsel.started)={vdd*inject}

.option method=trap rshunt=1e12
.csparam vhalf={vhalf} vfb={vfb} tref={tref} periods={periods} vctrl_start={vctrl} tfirst={tfirst}
.csparam lock_skew={lock_skew}

.control

* free ring, vctrl by secant steps until eight periods make tref, five runs at most
let target = tref / 8
let tfree = 2.5 * tref
let v_now = vctrl_start
let v_last = 0
let p_last = 0
let runs = 0
while runs < 5
  alterparam vctrl = $&v_now
  reset
  tran 0.5p $&tfree 0 0.5p
  meas tran t_own8 when v(fbp)=$&vfb rise=8
  meas tran t_own16 when v(fbp)=$&vfb rise=16
  let free_period = (t_own16 - t_own8) / 8
  let free_offset_pct = 100 * (free_period - target) / target
  echo "search vctrl $&v_now free_period $&free_period offset_pct $&free_offset_pct"
  let vctrl_found = v_now
  let runs = runs + 1
  if abs(free_offset_pct) < 0.02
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
if abs(free_offset_pct) > 0.1
  echo "FAIL search"
  quit 1
end

* first reference edge lock_skew after the ring's own eighth edge, through refrx's latency
meas tran t_ref_free when v(refp)=$&vfb rise=1
let ref_latency = t_ref_free - tfirst
let tnext = t_own8 + lock_skew - ref_latency
alterparam inject = 1
alterparam tfirst = $&tnext
reset
let tstop = tnext + (periods + 0.4) * tref
tran 0.5p $&tstop 0 0.5p

* per reference period
* The injected period runs from the ring's own eighth edge at fbp to the edge
* the reference launches, and the other seven follow it. offset is the
* launch delay from refp to fbp less the mean of the other seven, which the
* loop's lock adds to lock_skew. The dip is how far outp falls in the select
* crossing from its level after the reference edge, and the bump how far
* outn rises, each against the free cycle before it.
let k = 1
while k <= periods
  let n8 = 8 * k
  let n9 = n8 + 1
  let n16 = n8 + 8
  meas tran t_ref when v(refp)=$&vfb rise=$&k
  meas tran t_own when v(fbp)=$&vfb rise=$&n8
  meas tran t_launched when v(fbp)=$&vfb rise=$&n9
  meas tran t_last when v(fbp)=$&vfb rise=$&n16
  let others = (t_last - t_launched) / 7
  let injected_ps = 1e12 * (t_launched - t_own)
  let others_ps = 1e12 * others
  let stretch_ps = injected_ps - others_ps
  let skew_ps = 1e12 * (t_ref - t_own)
  let offset_ps = 1e12 * (t_launched - t_ref - others)
  let others_min = 1
  let others_max = -1
  let n = n9
  while n < n16
    let m = n + 1
    meas tran t_a when v(fbp)=$&vfb rise=$&n
    meas tran t_b when v(fbp)=$&vfb rise=$&m
    let one = t_b - t_a
    if one < others_min
      let others_min = one
    end
    if one > others_max
      let others_max = one
    end
    let n = n + 1
  end
  let others_min_ps = 1e12 * others_min
  let n = n8 - 7
  set cycles = ""
  while n < n16
    let m = n + 1
    meas tran t_a when v(fbp)=$&vfb rise=$&n
    meas tran t_b when v(fbp)=$&vfb rise=$&m
    let one = 1e12 * (t_b - t_a)
    set cycles = "$cycles $&one"
    let n = n + 1
  end
  echo "RESULT cycles $&k $cycles"
  let others_max_ps = 1e12 * others_max
  meas tran t_sel_fall when v(sel)=$&vhalf fall=1 td=$&t_ref
  meas tran t_selb_rise when v(selb)=$&vhalf rise=1 td=$&t_ref
  let crossing_ps = 1e12 * (t_selb_rise - t_sel_fall)
  let sel_after_ps = 1e12 * (t_sel_fall - t_ref)
  * outp and outn against the cycle before, each aligned on its own rise of outp
  meas tran t_out when v(xring.stage1p)=$&vfb rise=1 td=$&t_ref
  let from = t_out - 1.5 * others
  meas tran t_out_free when v(xring.stage1p)=$&vfb rise=1 td=$&from
  let first = t_sel_fall - t_out - 15p
  if t_selb_rise < t_sel_fall
    let first = t_selb_rise - t_out - 15p
  end
  let dip = 0
  let bump = 0
  let d = first
  while d < first + 60p
    let at_inj = t_out + d
    let at_free = t_out_free + d
    meas tran p_inj find v(xring.stage1p) at=$&at_inj
    meas tran p_free find v(xring.stage1p) at=$&at_free
    meas tran n_inj find v(xring.stage1n) at=$&at_inj
    meas tran n_free find v(xring.stage1n) at=$&at_free
    if p_free - p_inj > dip
      let dip = p_free - p_inj
    end
    if n_inj - n_free > bump
      let bump = n_inj - n_free
    end
    let d = d + 1p
  end
  meas tran stage2_cross when v(xring.stage2p)=v(xring.stage2n) cross=1 td=$&t_ref
  let dip_mv = 1e3 * dip
  let bump_mv = 1e3 * bump
  let stage2_after_ps = 1e12 * (stage2_cross - t_ref)
  echo "RESULT period $&k injected_ps=$&injected_ps others_ps=$&others_ps others_min_ps=$&others_min_ps others_max_ps=$&others_max_ps stretch_ps=$&stretch_ps skew_ps=$&skew_ps offset_ps=$&offset_ps"
  echo "RESULT crossing $&k sel_after_ps=$&sel_after_ps selb_less_sel_ps=$&crossing_ps stage2_after_ps=$&stage2_after_ps dip_mv=$&dip_mv bump_mv=$&bump_mv"
  let k = k + 1
end
print vctrl_found free_period
.endc

.end
