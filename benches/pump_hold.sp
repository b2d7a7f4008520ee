pump hold with the reference stopped, biasgen, cpump and lfilter
* Run from a folder under build with the corner header beside it.

.include header.spice
.include ../../../circuits/refrx.sp
.include ../../../circuits/biasgen.sp
.include ../../../circuits/cpump.sp
.include ../../../circuits/lfilter.sp

.option method=trap rshunt=1e12

* timing
* The preset and en swap at t_capture as at the end of capture. biasgen and
* the balance loop settle under the reference until t_stop, where vctrl is
* released and the reference stops. en falls t_watch later, about when the
* watchdog acts with the reference stopped high, and the hold is read for
* t_hold after that.
.param fref=625e6 tref={1/fref} tfirst=1n
.param t_capture=40n t_stop={tfirst+(124.75-0.5*stop_level)*tref} t_watch=5.4n t_hold=300n
.param stop_level=1 hold_fraction=0.593

Vsupply vdd 0 {vdd}

* reference, 50 ohm source with 20 ps edges, held at stop_level from t_stop
* The hand-over falls in the middle of the high or the low phase, so the two
* sources agree when it happens.
Vrefa refa 0 PULSE(0 {vdd} {tfirst-10p} 20p 20p {tref/2-20p} {tref})
Vlevel level 0 {stop_level*vdd}
Vrun run 0 PWL(0 1 {t_stop} 1 {t_stop+1p} 0)
Vstopped stopped 0 PWL(0 0 {t_stop} 0 {t_stop+1p} 1)
Sref_run refa ref_source run 0 hold_switch
Sref_stop level ref_source stopped 0 hold_switch
Rref ref_source ref_in 50

* biasgen with a resistor for the ring, about 0.18 mA
Xrefrx ref_in refp refn vring vdd 0 refrx
Xbias refp 0 0 0 vdd iref itimer vring vdd 0 biasgen
Nmp_itimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n
Rring vring 0 3.25k

* detector held in reset and no window, as once the watchdog has acted
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven en 0 PWL(0 0 {t_capture} 0 {t_capture+20p} {vdd} {t_stop+t_watch} {vdd} {t_stop+t_watch+20p} 0)
Vpreset preset 0 PWL(0 {vdd} {t_capture} {vdd} {t_capture+20p} 0)

* wired as in the IP, the detector's up to the sink
Xpump dn dnb up upb iref en preset 0 0 0 vcp vctrl vc_lo vc_hi vdd 0 cpump
Xfilter vcp vctrl 0 lfilter

* vctrl held by an ideal source until the reference stops
Vhold hold 0 {hold_fraction*vdd}
Vrelease release 0 PWL(0 1 {t_stop} 1 {t_stop+1p} 0)
Shold_cp hold vcp release 0 hold_switch
Shold_ctrl hold vctrl release 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=0.01 roff=1e12)

.ic v(xpump.held)=0 v(xpump.heldb)={vdd} v(xpump.carry)=0 v(xpump.carryb)={vdd}
.ic v(xpump.skip)=0 v(xpump.skipb)={vdd}
.ic v(refp)=0 v(xrefrx.refb)={vdd}

.csparam t_stop={t_stop} t_off={t_stop+t_watch+10p} t_hold={t_hold}

.control
set noaskquit
set failed = none
foreach level 1 0
  alterparam stop_level=$level
  reset
  let t_end = t_off + t_hold
  * at most 2 ps a step, as at ff 5 ps stalled on the reference input's edges
  tran 2p $&t_end 0 2p

  * vctrl from the reference stop, from en falling, and its drift rate
  * The rate is taken over the last 100 ns, once the bias has died. A run
  * that stops leaves the preset values, which fail.
  let t_rate = t_end - 100n
  let v_off = -1
  let v_max = 1e3
  let v_min = -1e3
  let v_end = 1e3
  let v_rate = -1e3
  meas tran v_stop find v(vctrl) at=$&t_stop
  meas tran v_off find v(vctrl) at=$&t_off
  meas tran v_rate find v(vctrl) at=$&t_rate
  meas tran v_end find v(vctrl) at=$&t_end
  meas tran v_max max v(vctrl) from=$&t_off to=$&t_end
  meas tran v_min min v(vctrl) from=$&t_off to=$&t_end
  meas tran sample_end find v(xpump.sample) at=$&t_end
  meas tran dummy_end find v(xpump.dummy) at=$&t_end
  meas tran bias_p_end find v(xpump.bias_p) at=$&t_end
  meas tran bias_n_end find v(xpump.bias_n) at=$&t_end
  meas tran ref_end find v(ref_in) at=$&t_end
  let move_mv = 1e3 * abs(v_max - v_off)
  if abs(v_min - v_off) > abs(v_max - v_off)
    let move_mv = 1e3 * abs(v_min - v_off)
  end
  let before_off_mv = 1e3 * (v_off - v_stop)
  let hold_mv = 1e3 * (v_end - v_off)
  let rate_mv_us = 1e3 * (v_end - v_rate) / 0.1
  echo "RESULT hold stop_level=$level ref_v=$&ref_end vctrl_v=$&v_off move_before_en_falls_mv=$&before_off_mv move_mv=$&move_mv end_mv=$&hold_mv rate_mv_per_us=$&rate_mv_us sample_v=$&sample_end dummy_v=$&dummy_end bias_p_v=$&bias_p_end bias_n_v=$&bias_n_end"
  if move_mv > 10
    echo "FAIL hold stop_level=$level"
    set failed = ( $failed hold_$level )
  end
end
echo "RESULT failed=$failed"
.endc

.end
