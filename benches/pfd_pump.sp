pfd and charge pump testbench
* Run from a folder under build with the corner header beside it.

.include header.spice
.include ../../../circuits/pfd.sp
.include ../../../circuits/cpump.sp
.include ../../../circuits/lfilter.sp

* A 1 Tohm shunt on every node gives the operating point at ff, where the
* cold, floating internal nodes left the matrix singular. It is worth under 1 pA.
.option method=trap rshunt=1e12

* stimulus settings, changed per case by the control block
.param tper=1.6n
.param t_first=0.5n
.param skew=0
.param win_open=-200p
.param win_close=300p
.param hold_fraction=0.5
.param hold_rise=0
.param t_ramp=1
.param t_release=1
.param t_preset_on=1
.param t_preset_off=1
.param en_level=1
.param fast_level=0
.param t_timeout=1
.param ref_skip=0
.param hold_sample=0
.param iref_nominal=12.5u

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref and fb from two matched sources, fb shifted by skew
Vref ref_source 0 PULSE(0 {vdd} {t_first+ref_skip*tper} 20p 20p {tper/2-20p} {tper})
Vfb fb_source 0 PULSE(0 {vdd} {t_first+skew} 20p 20p {tper/2-20p} {tper})
Vwin win_source 0 PULSE(0 {vdd} {t_first+skew+win_open} 20p 20p {win_close-win_open-20p} {tper})
Rref_source ref_source ref_line 50
Rfb_source fb_source fb_line 50
Rwin_source win_source win_line 50

* kit inverter pairs in place of refrx and the ring output
Nref_n1 ref_mid ref_line vss vss nmos_lvt nfin=2 l=21n
Nref_p1 ref_mid ref_line vdd vdd pmos_lvt nfin=2 l=21n
Nref_n2 ref ref_mid vss vss nmos_lvt nfin=4 l=21n
Nref_p2 ref ref_mid vdd vdd pmos_lvt nfin=4 l=21n
Nfb_n1 fb_mid fb_line vss vss nmos_lvt nfin=2 l=21n
Nfb_p1 fb_mid fb_line vdd vdd pmos_lvt nfin=2 l=21n
Nfb_n2 fb fb_mid vss vss nmos_lvt nfin=4 l=21n
Nfb_p2 fb fb_mid vdd vdd pmos_lvt nfin=4 l=21n
Nwin_n1 win_mid win_line vss vss nmos_lvt nfin=2 l=21n
Nwin_p1 win_mid win_line vdd vdd pmos_lvt nfin=2 l=21n
Nwin_n2 win win_mid vss vss nmos_lvt nfin=2 l=21n
Nwin_p2 win win_mid vdd vdd pmos_lvt nfin=2 l=21n

* controls
Ven en 0 PWL(0 {en_level*vdd} 1 {en_level*vdd})
Vpreset preset 0 PWL(0 0 {t_preset_on} 0 {t_preset_on+20p} {vdd} {t_preset_off} {vdd} {t_preset_off+20p} 0)
Vfast fast 0 PWL(0 {fast_level*vdd} 1 {fast_level*vdd})

* select time-out, a 60 ps pulse at t_timeout through a kit inverter pair
Vtimeout timeout_source 0 PULSE(0 {vdd} {t_timeout} 20p 20p 60p 1)
Rtimeout_source timeout_source timeout_line 50
Ntimeout_n1 timeout_mid timeout_line vss vss nmos_lvt nfin=1 l=21n
Ntimeout_p1 timeout_mid timeout_line vdd vdd pmos_lvt nfin=1 l=21n
Ntimeout_n2 timeout timeout_mid vss vss nmos_lvt nfin=2 l=21n
Ntimeout_p2 timeout timeout_mid vdd vdd pmos_lvt nfin=2 l=21n

* pump reference, ideal sink in place of biasgen
Iref iref 0 {iref_nominal}

* blocks under test, wired as in the IP
* The ring slows as vctrl rises, so the detector's up, ref ahead of fb,
* drives the pump's sink and its dn drives the source.
Xpfd ref fb win en timeout up upb dn dnb in_window vdd vss pfd
Xpump dn dnb up upb iref en preset fast win timeout vcp vctrl vc_lo vc_hi vdd vss cpump
Xfilter vcp vctrl vss lfilter

* vctrl stand-in
* An ideal source holds vcp and vctrl through a switch. The switch opens at
* t_release, which leaves the filter to the pump for the preset case.
Vhold hold 0 PWL(0 {hold_fraction*vdd} 1n {hold_fraction*vdd} {1n+t_ramp} {(hold_fraction+hold_rise)*vdd})
Vrelease release 0 PWL(0 1 {t_release} 1 {t_release+1p} 0)
Shold_cp hold vcp release 0 hold_switch
Shold_ctrl hold vctrl release 0 hold_switch
* The current cases also hold the pump's sampling node, which is cut off
* from vcp while win is high.
Vsample_hold sample_hold 0 {hold_sample}
Shold_sample hold xpump.sample sample_hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=0.01 roff=1e12)

* next-stage load on the window flag
Nload_n load_out in_window vss vss nmos_lvt nfin=2 l=21n
Nload_p load_out in_window vdd vdd pmos_lvt nfin=2 l=21n

.csparam vsupply={vdd}

* start from a reset detector and no time-out held in the pump
* All three latches and their complements are set. Left to the operating
* point the skip latch came up set at ss and ff, so the first window began
* from the sampling node restored to dummy and committed the balance
* amplifier's offset with the period, and with only some of them set the ff
* operating point failed in some cases.
.ic v(xpfd.up_state)=0 v(xpfd.dn_state)=0
.ic v(xpump.held)=0 v(xpump.heldb)={vdd} v(xpump.carry)=0 v(xpump.carryb)={vdd}
.ic v(xpump.skip)=0 v(xpump.skipb)={vdd}

* The dummy node starts the operating point at vctrl. At ff the operating
* point failed without it at 0.7 and 0.8 of vdd, and 1 Gohm to ground on any
* one of several pump nodes also made it converge, so the cause is Newton's
* start rather than the circuit.
.nodeset v(xpump.dummy)={hold_fraction*vdd}

.control
set noaskquit
let half = 0.35
let icp_ref = 100u

* window comparator thresholds, pump idle
* A slow vctrl ramp rather than a dc sweep, because the detector has no
* defined dc state without its initial condition.
alterparam t_first=1
alterparam hold_fraction=0.07
alterparam hold_rise=0.93
alterparam t_ramp=200n
reset
tran 20p 201n 0 20p
meas tran t_low when v(vc_lo)=0.35 fall=1
meas tran t_high when v(vc_hi)=0.35 rise=1
meas tran vlo_threshold find v(hold) at=$&t_low
meas tran vhi_threshold find v(hold) at=$&t_high
echo "RESULT threshold vlo_v=$&vlo_threshold vhi_v=$&vhi_threshold"
set vlo_value = $&vlo_threshold
set vhi_value = $&vhi_threshold
alterparam t_ramp=1
alterparam hold_rise=0

* up and dn currents against vctrl
* Long single pulses through the detector, read once the switches settle and
* before the balance loop answers the dummy node excursion. The late reading,
* 50 to 80 ps after the edge, shows how far that answer moves the current.
* The pump's up current comes from fb leading, on the detector's dn.
alterparam hold_sample=1
foreach fraction 0.35 0.386 0.5 0.593 0.7 0.8 0.85
  alterparam t_first=0.5n
  alterparam hold_fraction=$fraction
  alterparam skew=-100p
  reset
  tran 1p 0.75n 0 1p
  let up_current = 1
  let up_late = 1
  meas tran t_up when v(dn)=0.35 rise=1
  let t_from = t_up + 15p
  let t_to = t_up + 35p
  meas tran up_current avg i(Vhold) from=$&t_from to=$&t_to
  let t_from = t_up + 50p
  let t_to = t_up + 80p
  meas tran up_late avg i(Vhold) from=$&t_from to=$&t_to
  set up_value = $&up_current
  set up_late_value = $&up_late
  alterparam skew=100p
  reset
  tran 1p 0.75n 0 1p
  let dn_current = -1
  let dn_late = -1
  meas tran t_dn when v(up)=0.35 rise=1
  let t_from = t_dn + 15p
  let t_to = t_dn + 35p
  meas tran dn_current avg i(Vhold) from=$&t_from to=$&t_to
  let t_from = t_dn + 50p
  let t_to = t_dn + 80p
  meas tran dn_late avg i(Vhold) from=$&t_from to=$&t_to
  let dn_current = -dn_current
  let dn_late = -dn_late
  let up_current = $up_value
  let up_late = $up_late_value
  let mismatch_pct = 100*(up_current-dn_current)/(0.5*(up_current+dn_current))
  let late_mismatch_pct = 100*(up_late-dn_late)/(0.5*(up_late+dn_late))
  echo "RESULT current vctrl_fraction=$fraction up_a=$&up_current dn_a=$&dn_current mismatch_pct=$&mismatch_pct late_up_a=$&up_late late_dn_a=$&dn_late late_mismatch_pct=$&late_mismatch_pct"
end
alterparam hold_sample=0

* net charge per reference period against skew, at vlo, mid and vhi
* The window flag cases at 3 ps and 8 ps run at mid-range only. At zero skew
* the net charge must stay within 0.5 ps at each of the three points. A late
* fb, positive skew, gives negative charge, which speeds the ring up.
foreach fraction 0.386 0.593 0.8
  if $fraction = 0.593
    set delays = ( -20p -8p -5p -3p -2p 0 2p 3p 5p 8p 20p )
  else
    set delays = ( -20p -5p -2p 0 2p 5p 20p )
  end
  foreach delay $delays
    alterparam t_first=0.5n
    alterparam hold_fraction=$fraction
    alterparam skew=$delay
    reset
    tran 1p 2.05n 0 1p
    let charge = 1
    meas tran charge integ i(Vhold) from=0.3n to=1.9n
    let equivalent_ps = 1e12*charge/icp_ref
    let window_flag = -1
    meas tran window_flag find v(in_window) at=1.5n
    let up_width = 0
    let dn_width = 0
    meas tran up_width trig v(up) val=0.35 rise=1 targ v(up) val=0.35 fall=1
    meas tran dn_width trig v(dn) val=0.35 rise=1 targ v(dn) val=0.35 fall=1
    echo "RESULT charge vctrl_fraction=$fraction skew=$delay equivalent_ps=$&equivalent_ps in_window=$&window_flag up_width=$&up_width dn_width=$&dn_width"
    if $delay = 0
      if abs(equivalent_ps) > 0.5
        echo "FAIL zero_skew vctrl_fraction=$fraction"
      end
    end
  end
end

* reference edge outside the window, 400 ps after fb
* up must stay low, because the reference gate is closed by win. dn is set
* by fb and stays set, because no reference edge falls inside a window.
alterparam t_first=0.7n
alterparam hold_fraction=0.593
alterparam skew=-400p
reset
tran 1p 2.05n 0 1p
meas tran up_peak max v(up) from=0.05n to=2n
meas tran dn_peak max v(dn) from=0.05n to=2n
echo "RESULT outside skew=-400p up_peak_v=$&up_peak dn_peak_v=$&dn_peak"

* reference edge missing, window ended by the select time-out
* fb sets dn with no reference edge in the window. The time-out 300 ps after
* fb must reset the detector, so dn is about 300 ps wide and stays low after.
* win falls 40 ps after the time-out rises, as selgen ends the window. The
* pump's charge must stay off vcp: at most 7.8 ps of pump current, 2 mV on
* the filter, so that the four windows before the watchdog acts and the first
* one after the reference returns move vctrl by less than 10 mV.
alterparam t_first=0.7n
alterparam hold_fraction=0.593
alterparam skew=-400p
alterparam win_close=340p
alterparam t_timeout=0.6n
reset
tran 1p 2.05n 0 1p
let dn_width = -1
let dn_after = 1
let up_after = 1
meas tran dn_width trig v(dn) val=0.35 rise=1 targ v(dn) val=0.35 fall=1
meas tran dn_after max v(dn) from=0.75n to=1.85n
meas tran up_after max v(up) from=0.05n to=2n
let charge = 1
meas tran charge integ i(Vhold) from=0.2n to=1.9n
meas tran sample_peak max v(xpump.sample) from=0.2n to=1.9n
meas tran sample_restored find v(xpump.sample) at=1.65n
meas tran hold_level find v(hold) at=1.65n
let equivalent_ps = 1e12*charge/icp_ref
let restored_mv = 1e3*(sample_restored - hold_level)
echo "RESULT timeout dn_width=$&dn_width dn_after_v=$&dn_after up_peak_v=$&up_after equivalent_ps=$&equivalent_ps sample_peak_v=$&sample_peak sample_restored_mv=$&restored_mv"
if dn_width < 250p | dn_width > 350p | dn_after > 0.1 | up_after > 0.1 | abs(equivalent_ps) > 7.8
  echo "FAIL timeout"
end

* time-out window, then a window with both edges at zero skew
* The sampling node, restored after the time-out, joins vcp at the end of the
* second window. Its error adds to the zero-skew charge.
alterparam t_first=0.5n
alterparam skew=0
alterparam ref_skip=1
alterparam win_close=300p
alterparam t_timeout=0.76n
reset
tran 1p 3.65n 0 1p
let charge = 1
meas tran charge integ i(Vhold) from=0.2n to=3.5n
let equivalent_ps = 1e12*charge/icp_ref
echo "RESULT timeout_then_lock equivalent_ps=$&equivalent_ps"
if abs(equivalent_ps) > 7.8
  echo "FAIL timeout_then_lock"
end
alterparam ref_skip=0
alterparam t_timeout=1

* long time-out, as in the window that waits for a missing reference edge
* fb sets dn and the time-out comes 1.1 ns later, as at 312.5 MHz in lock,
* with no reference edge until 3.9 ns. The pump's up current goes to the
* sampling node, so the dummy node carries only the dn current and falls,
* and the balance amplifier answers. Read the dummy node's largest move,
* bias_p's move and the restored sampling node 2 ns after the time-out.
alterparam tper=3.2n
alterparam t_first=0.7n
alterparam skew=-400p
alterparam ref_skip=1
alterparam win_close=1.14n
alterparam t_timeout=1.4n
reset
tran 1p 3.45n 0 1p
meas tran dummy_before find v(xpump.dummy) at=0.28n
meas tran bias_p_before find v(xpump.bias_p) at=0.28n
meas tran dummy_peak max v(xpump.dummy) from=0.28n to=3.4n
meas tran dummy_dip min v(xpump.dummy) from=0.28n to=3.4n
meas tran bias_p_peak max v(xpump.bias_p) from=0.28n to=3.4n
meas tran bias_p_dip min v(xpump.bias_p) from=0.28n to=3.4n
meas tran bias_p_at_timeout find v(xpump.bias_p) at=1.4n
meas tran sample_late find v(xpump.sample) at=3.4n
meas tran dummy_late find v(xpump.dummy) at=3.4n
meas tran hold_level find v(hold) at=3.4n
let dummy_move_mv = 1e3*(dummy_peak - dummy_before)
if dummy_before - dummy_dip > dummy_peak - dummy_before
  let dummy_move_mv = 1e3*(dummy_dip - dummy_before)
end
let bias_p_pulse_mv = 1e3*(bias_p_at_timeout - bias_p_before)
let bias_p_peak_mv = 1e3*(bias_p_peak - bias_p_before)
if bias_p_before - bias_p_dip > bias_p_peak - bias_p_before
  let bias_p_peak_mv = 1e3*(bias_p_dip - bias_p_before)
end
let sample_late_mv = 1e3*(sample_late - hold_level)
let dummy_late_mv = 1e3*(dummy_late - hold_level)
echo "RESULT long_timeout dummy_move_mv=$&dummy_move_mv bias_p_at_timeout_mv=$&bias_p_pulse_mv bias_p_peak_mv=$&bias_p_peak_mv sample_2ns_after_mv=$&sample_late_mv dummy_2ns_after_mv=$&dummy_late_mv"
alterparam tper=1.6n
alterparam ref_skip=0
alterparam win_close=300p
alterparam t_timeout=1

* pump and detector disabled, ref leading by 20 ps
* en holds the detector in reset, so neither up nor dn may pulse.
alterparam t_first=0.5n
alterparam hold_fraction=0.593
alterparam skew=20p
alterparam en_level=0
foreach fast_setting 0 1
  alterparam fast_level=$fast_setting
  reset
  tran 1p 2.05n 0 1p
  let charge = 1
  let up_peak = 1
  let dn_peak = 1
  meas tran charge integ i(Vhold) from=0.3n to=1.9n
  meas tran up_peak max v(up) from=0.05n to=2n
  meas tran dn_peak max v(dn) from=0.05n to=2n
  let equivalent_ps = 1e12*charge/icp_ref
  echo "RESULT disabled skew=20p fast=$fast_setting equivalent_ps=$&equivalent_ps up_peak_v=$&up_peak dn_peak_v=$&dn_peak"
  if up_peak > 0.1 | dn_peak > 0.1 | abs(equivalent_ps) > 0.2
    echo "FAIL disabled fast=$fast_setting"
  end
end
alterparam en_level=1
alterparam fast_level=0

* preset from below and from above, at the middle and at the fast tap
* The filter is released from the hold source, and each tap is read after
* 20 ns, as the hot corner settles slowly.
foreach fast_setting 0 1
  foreach fraction 0.1 0.95
    alterparam fast_level=$fast_setting
    alterparam t_first=1
    alterparam hold_fraction=$fraction
    alterparam t_release=1n
    alterparam t_preset_on=1n
    alterparam t_preset_off=21n
    reset
    tran 5p 26n 0 5p
    let vctrl_preset = -1
    let vctrl_late = -1
    meas tran vctrl_preset find v(vctrl) at=20.9n
    meas tran vcp_preset find v(vcp) at=20.9n
    meas tran vctrl_release find v(vctrl) at=21.5n
    meas tran vctrl_late find v(vctrl) at=26n
    meas tran supply_idle avg i(Vdd) from=25n to=26n
    let supply_idle = -supply_idle
    let target_low = vctrl_preset - 10m
    let target_high = vctrl_preset + 10m
    if $fraction < 0.5
      meas tran t_settle when v(vctrl)=$&target_low rise=1
    else
      meas tran t_settle when v(vctrl)=$&target_high fall=1
    end
    let settle_ns = 1e9*(t_settle - 1n)
    let release_step_mv = 1e3*(vctrl_release - vctrl_preset)
    let drift_mv = 1e3*(vctrl_late - vctrl_release)
    let ladder_position = (vctrl_preset/vsupply - 0.386)/(0.8 - 0.386)
    let window_position = (vctrl_preset - $vlo_value)/($vhi_value - $vlo_value)
    echo "RESULT preset fast=$fast_setting start_fraction=$fraction vctrl_v=$&vctrl_preset vcp_v=$&vcp_preset ladder_position=$&ladder_position window_position=$&window_position settle_10mv_ns=$&settle_ns release_step_mv=$&release_step_mv drift_4p5ns_mv=$&drift_mv supply_idle_a=$&supply_idle"
    if vctrl_preset < 0 | vctrl_late < 0
      echo "FAIL preset fast=$fast_setting start_fraction=$fraction"
    end
  end
end
.endc

.end
