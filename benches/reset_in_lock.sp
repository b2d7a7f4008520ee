reset in lock: the band moves only after the output gate has closed; whole IP on a free ring
* Run from a folder under build with the corner header beside it. The run
* prints RESULT lines and a FAIL line for each missed check.

* The header may set t_reset, the time of the reset, to move it against the
* ring's phase.
.param t_open=1.5n t_stats=3n t_reset=6n t_end=10n tedge=20p
.include header.spice
.include ../../../circuits/refrx.sp
.include ../../../circuits/varload.sp
.include ../../../circuits/delay_stage.sp
.include ../../../circuits/mux_stage.sp
.include ../../../circuits/ringstart.sp
.include ../../../circuits/div8.sp
.include ../../../circuits/selgen.sp
.include ../../../circuits/pfd.sp
.include ../../../circuits/cpump.sp
.include ../../../circuits/lfilter.sp
.include ../../../circuits/biasgen.sp
.include ../../../circuits/outbuf.sp
.include ../../../circuits/bandhold.sp
.include ../../../circuits/ring.sp
.include ../../../circuits/pawl_tune.sp

* The locked band and the logic's reset band (coarse 2 and pawl_ctrl's trial
* fine code, 0 by default). With closed=1 oe stays low, so the codes move
* with the output gate closed throughout. That run gives the period that the
* ring must reach after the reset, on the same vring transient.
.param coarse_lock=0 fine_lock=7 coarse_reset=2 fine_reset=0 closed=0
.param vctrl=0.435
.param c1_from={floor(coarse_lock/2)} c0_from={coarse_lock-2*floor(coarse_lock/2)}
.param f2_from={floor(fine_lock/4)} f1_from={floor((fine_lock-4*floor(fine_lock/4))/2)}
.param f0_from={fine_lock-2*floor(fine_lock/2)}
.param c1_to={floor(coarse_reset/2)} c0_to={coarse_reset-2*floor(coarse_reset/2)}
.param f2_to={floor(fine_reset/4)} f1_to={floor((fine_reset-4*floor(fine_reset/4))/2)}
.param f0_to={fine_reset-2*floor(fine_reset/2)}

Vsupply vdd 0 {vdd}

* reference held low behind 50 ohm
* In lock the reference only pins the ring's phase, and injection and the
* pump stop at the reset, so a free ring on a forced vctrl stands in for it.
Vref ref_source 0 0
Rref ref_source ref_in 50

Xip ref_in clk_out c0 c1 f0 f1 f2 inj_en cp_en preset fast oe icp_trim0 icp_trim1 q in_window timeout vc_lo vc_hi vctrl vdd 0 pawl_tune
Cload clk_out 0 10f
Vforce vctrl 0 {vctrl}

* logic pins behind 1 kohm
* oe rises once the ring runs, as at lock. At t_reset oe falls and the codes
* move to the reset band together, as pawl_ctrl's asynchronous reset does.
Voe oe_driver 0 PWL(0 0 {t_open} 0 {t_open+tedge} {vdd*(1-closed)} {t_reset} {vdd*(1-closed)} {t_reset+tedge} 0)
Roe oe_driver oe 1k
Vc0 c0_driver 0 PWL(0 {vdd*c0_from} {t_reset} {vdd*c0_from} {t_reset+tedge} {vdd*c0_to})
Rc0 c0_driver c0 1k
Vc1 c1_driver 0 PWL(0 {vdd*c1_from} {t_reset} {vdd*c1_from} {t_reset+tedge} {vdd*c1_to})
Rc1 c1_driver c1 1k
Vf0 f0_driver 0 PWL(0 {vdd*f0_from} {t_reset} {vdd*f0_from} {t_reset+tedge} {vdd*f0_to})
Rf0 f0_driver f0 1k
Vf1 f1_driver 0 PWL(0 {vdd*f1_from} {t_reset} {vdd*f1_from} {t_reset+tedge} {vdd*f1_to})
Rf1 f1_driver f1 1k
Vf2 f2_driver 0 PWL(0 {vdd*f2_from} {t_reset} {vdd*f2_from} {t_reset+tedge} {vdd*f2_to})
Rf2 f2_driver f2 1k
Rinj_en inj_en 0 1k
Rcp_en cp_en 0 1k
Rpreset preset vdd 1k
Rfast fast 0 1k
Rtrim0 icp_trim0 0 1k
Rtrim1 icp_trim1 vdd 1k

* ring with one wavefront, so that it runs from the start
.ic v(xip.fbp)=0 v(xip.fbn)={0.8*vdd} v(xip.xring.stage1p)=0 v(xip.xring.stage1n)={0.8*vdd}
.ic v(xip.xring.stage2p)={0.8*vdd} v(xip.xring.stage2n)=0 v(xip.xring.stage3p)={0.8*vdd} v(xip.xring.stage3n)=0

* the IP's latches and dynamic nodes at rest, as in the stopped-reference deck
* Without them the operating point failed at ff.
.ic v(xip.xdiv.q0)=0 v(xip.xdiv.q1)={vdd} v(xip.xdiv.q2)=0 v(xip.xdiv.q3)={vdd}
.ic v(xip.xsel.latch)=0 v(xip.xsel.latchb)={vdd} v(xip.xsel.timer)=0 v(xip.xsel.first)=0
.ic v(xip.xsel.enable)=0 v(xip.xsel.enhalf)={vdd} v(xip.xsel.armed)=0 v(xip.xsel.started)=0
.ic v(xip.up)=0 v(xip.upb)={vdd} v(xip.dn)=0 v(xip.dnb)={vdd} v(xip.sel)=0 v(xip.selb)={vdd} v(xip.win)=0
.ic v(xip.refp)=0 v(xip.xrefrx.refb)={vdd} v(ref_in)=0
.ic v(xip.xpump.held)=0 v(xip.xpump.heldb)={vdd} v(xip.xpump.hold)=0 v(xip.xpump.holdb)={vdd}
.ic v(xip.xpump.carry)=0 v(xip.xpump.carryb)={vdd} v(xip.xpump.skip)=0 v(xip.xpump.skipb)={vdd}
.ic v(xip.xbias.stallb)={vdd} v(xip.xbias.stall)=0 v(xip.xbias.stall_late)=0 v(xip.xbias.sinkb)={vdd}
.ic v(xip.xbias.sink_gate)=0 v(xip.xbias.sink_tap)=0 v(xip.xbias.copy_drain)={vdd}

* The whole IP's operating point needs the 1 Gohm shunt of the loop's other decks.
.option method=trap gmin=1e-10 rshunt=1e9
.csparam vsupply={vdd} t_reset={t_reset} t_stats={t_stats} t_end={t_end}

.control
set noaskquit
set failed = none

* vctrl where band (0, 7) runs nearest 2.5 GHz on the recorded band tables
* (tests/cases), told apart by the supply: at tt it is 312.5 MHz in lock,
* while at ss and ff the band stops short of 2.5 GHz at the end of the range.
if vsupply < 0.68
  alterparam vctrl=0.275
end
if vsupply > 0.72
  alterparam vctrl=0.57
end

* Every clk_out period and high phase must be within tolerance_pct of those
* before the reset, and the ring must then run within tolerance_pct of the
* run with the gate closed. A fine step is 4 to 7%, so 2% tells a band from
* its neighbours.
let tolerance_pct = 2
set tolerance_value = $&tolerance_pct

* the codes moved behind a closed gate
alterparam closed=1
reset
setplot const
set t_end_value = $&t_end
tran 1p $t_end_value 0 1p
let t_end = $t_end_value
let from = t_end - 2.5n
let r_first = -1
let r_last = -1
meas tran r_first when v(xip.fbp)=v(xip.fbn) rise=1 td=$&from
meas tran r_last when v(xip.fbp)=v(xip.fbn) rise=7 td=$&from
if r_first < 0 | r_last < 0
  echo "FAIL closed, fewer than 7 ring cycles in the last 2.5 ns"
  quit
end
let closed_period = (r_last - r_first) / 6
set closed_value = $&closed_period
let closed_ps = 1e12 * closed_period
echo "RESULT closed reset_band_period_ps=$&closed_ps"

* reset in lock
alterparam closed=0
reset
setplot const
set t_reset_value = $&t_reset
set t_stats_value = $&t_stats
tran 1p $t_end_value 0 1p
let t_reset = $t_reset_value
let t_stats = $t_stats_value
let t_end = $t_end_value
let vhalf = v(vdd)[0] / 2
let tolerance_pct = $tolerance_value
let closed_period = $closed_value
set wr_singlescale
set wr_vecnames
wrdata reset_in_lock.txt v(clk_out) v(xip.fbp) v(xip.fbn) v(oe) v(c1)

* clk_out before the reset: period over four pulses and their mean high phase
let widths = 0
let r_first = -1
let k = 1
while k <= 5
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk_out)=$&vhalf rise=$&k td=$&t_stats
  meas tran t_fall when v(clk_out)=$&vhalf fall=1 td=$&t_rise
  if t_rise < 0 | t_fall < 0 | t_fall > t_reset
    echo "FAIL lock, fewer than 5 clk_out pulses between t_stats and the reset"
    quit
  end
  if k = 1
    let r_first = t_rise
  end
  if k < 5
    let widths = widths + (t_fall - t_rise) / 4
  end
  let k = k + 1
end
let lock_period = (t_rise - r_first) / 4
let lock_ps = 1e12 * lock_period
let lock_width_ps = 1e12 * widths
echo "RESULT lock clk_out_period_ps=$&lock_ps high_ps=$&lock_width_ps"

* every clk_out pulse from the two before the reset until the output stops
let from = t_reset - 2 * lock_period
let worst_period_pct = 0
let worst_width_pct = 0
let after_reset = 0
let t_last_fall = -1
let t_previous = -1
let k = 1
while k <= 12
  let t_rise = -1
  meas tran t_rise when v(clk_out)=$&vhalf rise=$&k td=$&from
  if t_rise < 0
    break
  end
  let t_fall = -1
  meas tran t_fall when v(clk_out)=$&vhalf fall=1 td=$&t_rise
  if t_fall < 0
    echo "FAIL pulses, clk_out still high at the end of the run"
    set failed = ( $failed pulses )
    break
  end
  let width_pct = 100 * ((t_fall - t_rise) - widths) / widths
  let period_pct = 0
  if t_previous > 0
    let period_pct = 100 * ((t_rise - t_previous) - lock_period) / lock_period
  end
  let rise_ns = 1e9 * t_rise
  echo "RESULT pulse rise_ns=$&rise_ns period_pct=$&period_pct high_pct=$&width_pct"
  if abs(period_pct) > abs(worst_period_pct)
    let worst_period_pct = period_pct
  end
  if abs(width_pct) > abs(worst_width_pct)
    let worst_width_pct = width_pct
  end
  if t_rise > t_reset
    let after_reset = after_reset + 1
  end
  let t_previous = t_rise
  let t_last_fall = t_fall
  let k = k + 1
end
let stop_ns = 1e9 * (t_last_fall - t_reset)
echo "RESULT pulses after_reset=$&after_reset stopped_ns_after_reset=$&stop_ns worst_period_pct=$&worst_period_pct worst_high_pct=$&worst_width_pct"
if k > 12 | t_last_fall > t_end - 2n
  echo "FAIL pulses, clk_out did not stop"
  set failed = ( $failed stop )
end
if abs(worst_period_pct) > tolerance_pct | abs(worst_width_pct) > tolerance_pct
  echo "FAIL pulses, a clk_out pulse off the locked band"
  set failed = ( $failed pulses )
end

* ring phases before the reset, high (fbp above fbn) and low, over four cycles
let high_phase = 0
let k = 1
while k <= 5
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(xip.fbp)=v(xip.fbn) rise=$&k td=$&t_stats
  meas tran t_fall when v(xip.fbp)=v(xip.fbn) fall=1 td=$&t_rise
  if t_rise < 0 | t_fall < 0 | t_fall > t_reset
    echo "FAIL lock, fewer than 5 ring cycles between t_stats and the reset"
    quit
  end
  if k = 1
    let r_first = t_rise
  end
  if k < 5
    let high_phase = high_phase + (t_fall - t_rise) / 4
  end
  let k = k + 1
end
let ring_period = (t_rise - r_first) / 4
let low_phase = ring_period - high_phase

* first ring phase off the locked band, which must end after the last pulse
* A phase cut short while clk_out is still high shows up here before the
* period does.
let t_moved = -1
let t_rise = -1
meas tran t_rise when v(xip.fbp)=v(xip.fbn) rise=1 td=$&from
let k = 1
while k <= 20 & t_rise > 0
  let t_fall = -1
  meas tran t_fall when v(xip.fbp)=v(xip.fbn) fall=1 td=$&t_rise
  if t_fall < 0
    break
  end
  if abs(100 * ((t_fall - t_rise) - high_phase) / high_phase) > tolerance_pct
    let t_moved = t_fall
    break
  end
  let t_next = -1
  meas tran t_next when v(xip.fbp)=v(xip.fbn) rise=1 td=$&t_fall
  if t_next < 0
    break
  end
  if abs(100 * ((t_next - t_fall) - low_phase) / low_phase) > tolerance_pct
    let t_moved = t_next
    break
  end
  let t_rise = t_next
  let k = k + 1
end
if t_moved < 0
  echo "FAIL band, the ring never left the locked band"
  set failed = ( $failed band )
else
  let lead_ps = 1e12 * (t_moved - t_last_fall)
  echo "RESULT band first_phase_off_ends_after_last_pulse_ps=$&lead_ps"
  if lead_ps <= 0
    echo "FAIL band, the ring left the locked band before the output stopped"
    set failed = ( $failed order )
  end
end

* the ring on the reset band at the end
let from = t_end - 2.5n
let r_first = -1
let r_last = -1
meas tran r_first when v(xip.fbp)=v(xip.fbn) rise=1 td=$&from
meas tran r_last when v(xip.fbp)=v(xip.fbn) rise=7 td=$&from
if r_first < 0 | r_last < 0
  echo "FAIL band, fewer than 7 ring cycles in the last 2.5 ns"
  set failed = ( $failed end )
else
  let end_period = (r_last - r_first) / 6
  let end_ps = 1e12 * end_period
  let end_pct = 100 * (end_period - closed_period) / closed_period
  echo "RESULT band end_period_ps=$&end_ps off_reset_band_pct=$&end_pct"
  if abs(end_pct) > tolerance_pct
    echo "FAIL band, the ring does not run on the reset band"
    set failed = ( $failed end )
  end
end

echo "RESULT failed=$failed"
.endc

.end
