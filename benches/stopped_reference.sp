reference stopped low or high, or one reference pulse missing, in lock; whole IP on fixed codes
* Run from a folder under build with the corner header beside it. The header
* may set fref (625 MHz here), missing_only=1, which runs the missing-pulse
* case alone, or stopped_only=1, which runs the two stopped cases alone.

.param fref=625e6 missing_only=0 stopped_only=0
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

* prep=1 is biasgen and cpump alone under the reference, run to their
* clocked steady state. prep=0 is the whole IP: with lock=0 a free ring on a
* forced vctrl for the search, with lock=1 injection on from the start, the
* pump on from t_pump and the reference stopped at t_stop. With gap=1 the
* reference is held low for one period from t_stop instead, so one rising
* edge is missing, and then runs on.
.param prep=1 lock=0 t_pump=1
.param coarse=2 fine=5 vctrl=0.45
.param tref={1/fref} tedge=20p tfirst=1n
.param t_stop=1 stop_level=0 gap=0
.param c1bit={floor(coarse/2)} c0bit={coarse-2*floor(coarse/2)}
.param f2bit={floor(fine/4)} f1bit={floor((fine-4*floor(fine/4))/2)}
.param f0bit={fine-2*floor(fine/2)}
.param vring_start=0.58 iref_start=0.3 drive_start=0.3 mirror_gate_start=0.2
.param dump_start=0.2 vref_start=0.39 start_start=0.58 bias_n_start=0.2
.param bias_p_start=0.3 mirror_start=0.4 tail_start=0.05
.param pump_bias_p_start=0.3 pump_comp_mid_start=0.3 pump_bias_n_start=0.3

Vsupply vdd 0 {vdd}

* reference, 50 ohm source with 20 ps edges, held at stop_level from t_stop,
* or with gap=1 held low for one period from t_stop
Vrefa refa 0 PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {tref/2-tedge} {tref})
Bref ref_source 0 V = time < {t_stop} ? v(refa) : ({gap} > 0.5 ? (time < {t_stop+tref} ? 0 : v(refa)) : {stop_level*vdd})
Rref ref_source ref_in 50

.if (prep == 1)

* biasgen and cpump under the reference, ring current in a resistor
* The preset is on, as in the capture sequence, which also clears the pump's
* time-out latch. Without it the operating point failed at ff.
Xrefrx ref_in refp refn vring vdd 0 refrx
Xbias refp 0 0 0 vdd iref itimer vring vdd 0 biasgen
Nmp_itimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n
* 0.18 mA, below the ring's 0.23 mA at 5 GHz and tt, as with 2.54k the
* operating point of this prep fails at ff
Rring vring 0 3.25k
Xpump 0 vdd 0 vdd iref 0 vdd 0 0 0 vcp vctrl vc_lo vc_hi vdd 0 cpump
Xfilter vcp vctrl 0 lfilter
Vforce vctrl 0 {vctrl}

.else

Xip ref_in clk_out c0 c1 f0 f1 f2 inj_en cp_en preset fast oe icp_trim0 icp_trim1 q in_window timeout vc_lo vc_hi vctrl vdd 0 pawl_tune
Cload clk_out 0 10f

* codes and static pins behind 1 kohm
Vc0 c0_driver 0 {vdd*c0bit}
Rc0 c0_driver c0 1k
Vc1 c1_driver 0 {vdd*c1bit}
Rc1 c1_driver c1 1k
Vf0 f0_driver 0 {vdd*f0bit}
Rf0 f0_driver f0 1k
Vf1 f1_driver 0 {vdd*f1bit}
Rf1 f1_driver f1 1k
Vf2 f2_driver 0 {vdd*f2bit}
Rf2 f2_driver f2 1k
Vpreset preset_driver 0 0
Rpreset preset_driver preset 1k
Vfast fast_driver 0 0
Rfast fast_driver fast 1k
Voe oe_driver 0 {vdd}
Roe oe_driver oe 1k
Vtrim0 icp_trim0_driver 0 0
Rtrim0 icp_trim0_driver icp_trim0 1k
Vtrim1 icp_trim1_driver 0 {vdd}
Rtrim1 icp_trim1_driver icp_trim1 1k

* watchdog stand-in
* The logic drops cp_en and inj_en on the fourth div8 rising edge without a
* reference rising edge. Three flops count q and are cleared by a pulse on
* each reference rising edge, so a reference stopped high counts as well.
.model watch_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model watch_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
.model watch_delay d_buffer(rise_delay=50p fall_delay=50p)
.model watch_not d_inverter(rise_delay=1p fall_delay=1p)
.model watch_and d_and(rise_delay=1p fall_delay=1p)
.model watch_low d_pulldown
.model watch_high d_pullup
.model watch_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
Awatch_in [q ref_in] [q_digital ref_digital] watch_in
Awatch_delay ref_digital ref_late watch_delay
Awatch_not ref_late ref_late_n watch_not
Awatch_clear [ref_digital ref_late_n] clear watch_and
Awatch_low digital_low watch_low
Awatch_high digital_high watch_high
Awatch_bit0 bit0_n q_digital digital_low clear bit0 bit0_n watch_flop
Awatch_bit1 bit1_n bit0_n digital_low clear bit1 bit1_n watch_flop
Awatch_bit2 digital_high bit1_n digital_low clear bit2 bit2_n watch_flop
Awatch_out [bit2_n] [running] watch_out

* inj_en and cp_en, both high in the lock run until the watchdog acts
* cp_en rises just after the second reference edge, as in the capture
* sequence. From the uic start the select latch may set at once and hold the
* ring for the first reference edge, with a short count after it, so the
* first two windows are not compared.
Binj inj_en_driver 0 V = {lock}*v(running)
Rinj inj_en_driver inj_en 1k
Bcp_en cp_en_driver 0 V = time < {t_pump} ? 0 : {lock}*v(running)
Rcp_en cp_en_driver cp_en 1k

* vctrl forced through a switch for the search runs
Vforce force 0 {vctrl}
Vforce_on force_on 0 {1-lock}
Sforce force vctrl force_on 0 bench_switch

* slow nets held at their prep levels for the first 100 ps of a uic start
* The devices' internal nodes start at zero, so without the hold biasgen's
* drive node and vring jump at the first steps.
Vrelease release 0 PWL(0 1 100p 1 101p 0)
Vhold_vring hold_vring 0 {vring_start}
Shold_vring xip.vring hold_vring release 0 bench_switch
Vhold_iref hold_iref 0 {iref_start}
Shold_iref xip.iref hold_iref release 0 bench_switch
Vhold_drive hold_drive 0 {drive_start}
Shold_drive xip.xbias.drive hold_drive release 0 bench_switch
Vhold_mirror_gate hold_mirror_gate 0 {mirror_gate_start}
Shold_mirror_gate xip.xbias.mirror_gate hold_mirror_gate release 0 bench_switch
Vhold_dump hold_dump 0 {dump_start}
Shold_dump xip.xbias.dump hold_dump release 0 bench_switch
Vhold_vref hold_vref 0 {vref_start}
Shold_vref xip.xbias.vref hold_vref release 0 bench_switch
Vhold_start hold_start 0 {start_start}
Shold_start xip.xbias.start hold_start release 0 bench_switch
Vhold_bias_n hold_bias_n 0 {bias_n_start}
Shold_bias_n xip.xbias.bias_n hold_bias_n release 0 bench_switch
Vhold_bias_p hold_bias_p 0 {bias_p_start}
Shold_bias_p xip.xbias.bias_p hold_bias_p release 0 bench_switch
Vhold_mirror hold_mirror 0 {mirror_start}
Shold_mirror xip.xbias.mirror hold_mirror release 0 bench_switch
Vhold_tail hold_tail 0 {tail_start}
Shold_tail xip.xbias.tail hold_tail release 0 bench_switch
Vhold_pump_bias_p hold_pump_bias_p 0 {pump_bias_p_start}
Shold_pump_bias_p xip.xpump.bias_p hold_pump_bias_p release 0 bench_switch
Vhold_pump_comp_mid hold_pump_comp_mid 0 {pump_comp_mid_start}
Shold_pump_comp_mid xip.xpump.comp_mid hold_pump_comp_mid release 0 bench_switch
Vhold_pump_bias_n hold_pump_bias_n 0 {pump_bias_n_start}
Shold_pump_bias_n xip.xpump.bias_n hold_pump_bias_n release 0 bench_switch
Vhold_dummy hold_dummy 0 {vctrl}
Shold_dummy xip.xpump.dummy hold_dummy release 0 bench_switch
Vhold_vctrl hold_vctrl 0 {vctrl}
Shold_vctrl vctrl hold_vctrl release 0 bench_switch
Shold_vcp xip.vcp hold_vctrl release 0 bench_switch
.model bench_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

* start
* The ring starts from a snapshot with one wavefront, the counter at its
* start state and the select logic as after its first window in the lock run.
.ic v(xip.fbp)=0 v(xip.fbn)={vring_start} v(xip.xring.stage1p)=0 v(xip.xring.stage1n)={vring_start}
.ic v(xip.xring.stage2p)={vring_start} v(xip.xring.stage2n)=0 v(xip.xring.stage3p)={vring_start} v(xip.xring.stage3n)=0
.ic v(xip.xring.xstart.running)={vring_start} v(xip.xring.enp)={vdd} v(xip.xring.enpb)=0 v(xip.xring.enn)={vdd} v(xip.xring.ennb)=0
.ic v(xip.xdiv.q0)=0 v(xip.xdiv.q1)={vdd} v(xip.xdiv.q2)=0 v(xip.xdiv.q3)={vdd}
.ic v(xip.xsel.latch)=0 v(xip.xsel.latchb)={vdd} v(xip.xsel.timer)=0 v(xip.xsel.first)=0
.ic v(xip.xsel.enable)={vdd*lock} v(xip.xsel.enhalf)={vdd*(1-lock)}
.ic v(xip.xsel.armed)={vdd*lock} v(xip.xsel.started)={vdd*lock}
.ic v(xip.up)=0 v(xip.upb)={vdd} v(xip.dn)=0 v(xip.dnb)={vdd} v(xip.sel)=0 v(xip.selb)={vdd} v(xip.win)=0
.ic v(xip.refp)=0 v(xip.refn)={vring_start} v(xip.xrefrx.refb)={vdd} v(ref_in)=0 v(ref_source)=0 v(vdd)={vdd}
.ic v(xip.vring)={vring_start} v(xip.iref)={iref_start} v(xip.xbias.drive)={drive_start}
.ic v(xip.xbias.mirror_gate)={mirror_gate_start} v(xip.xbias.dump)={dump_start} v(xip.xbias.vref)={vref_start}
.ic v(xip.xbias.start)={start_start} v(xip.xbias.bias_n)={bias_n_start} v(xip.xbias.bias_p)={bias_p_start}
.ic v(xip.xbias.mirror)={mirror_start} v(xip.xbias.tail)={tail_start}
.ic v(xip.xpump.bias_p)={pump_bias_p_start} v(xip.xpump.comp_mid)={pump_comp_mid_start} v(xip.xpump.bias_n)={pump_bias_n_start}
.ic v(xip.xpump.dummy)={vctrl} v(xip.xpump.sample)={vctrl} v(xip.vcp)={vctrl} v(vctrl)={vctrl}
.ic v(xip.xpump.held)=0 v(xip.xpump.heldb)={vdd} v(xip.xpump.hold)=0 v(xip.xpump.holdb)={vdd}
.ic v(xip.xpump.carry)=0 v(xip.xpump.carryb)={vdd} v(xip.xpump.skip)=0 v(xip.xpump.skipb)={vdd}
.ic v(xip.xbias.stallb)={vdd} v(xip.xbias.stall)=0 v(xip.xbias.stall_late)=0 v(xip.xbias.sinkb)={vdd}
.ic v(xip.xbias.sink_gate)=0 v(xip.xbias.sink_tap)=0 v(xip.xbias.copy_drain)={vdd}
.ic v(cp_en)=0 v(inj_en)={vdd*lock} v(preset)=0 v(fast)=0 v(oe)={vdd}
.ic v(icp_trim0)=0 v(icp_trim1)={vdd}
.ic v(c0)={vdd*c0bit} v(c1)={vdd*c1bit} v(f0)={vdd*f0bit} v(f1)={vdd*f1bit} v(f2)={vdd*f2bit}
* oe is high from the start, so bandhold's latches hold and start on the codes
.ic v(xip.xhold.c0_pass)={vdd*c0bit} v(xip.xhold.c0_b)={vdd*(1-c0bit)} v(xip.xhold.c0_keep)={vdd*c0bit}
.ic v(xip.xhold.c1_pass)={vdd*c1bit} v(xip.xhold.c1_b)={vdd*(1-c1bit)} v(xip.xhold.c1_keep)={vdd*c1bit}
.ic v(xip.xhold.f0_pass)={vdd*f0bit} v(xip.xhold.f0_b)={vdd*(1-f0bit)} v(xip.xhold.f0_keep)={vdd*f0bit}
.ic v(xip.xhold.f1_pass)={vdd*f1bit} v(xip.xhold.f1_b)={vdd*(1-f1bit)} v(xip.xhold.f1_keep)={vdd*f1bit}
.ic v(xip.xhold.f2_pass)={vdd*f2bit} v(xip.xhold.f2_b)={vdd*(1-f2bit)} v(xip.xhold.f2_keep)={vdd*f2bit}
.ic v(xip.c0_ring)={vdd*c0bit} v(xip.c1_ring)={vdd*c1bit} v(xip.f0_ring)={vdd*f0bit} v(xip.f1_ring)={vdd*f1bit} v(xip.f2_ring)={vdd*f2bit}

.endif

.option method=trap
.csparam vsupply={vdd} tref={tref} tfirst={tfirst} missing_only={missing_only} stopped_only={stopped_only}
.csparam timer_rc={110k*rscale*40f*cscale}

.control
set noaskquit
set failed = none

* codes that hold the target inside the control range at each corner
* They are the bands that the model's search keeps on the recorded band
* tables (tests/cases) at 2.5, 3.6 and 5 GHz, told apart by the supply.
let ring_ghz = 8e-9 / tref
if ring_ghz < 3
  alterparam coarse=0
  alterparam fine=7
  if vsupply < 0.68
    alterparam coarse=1
    alterparam fine=3
  end
  if vsupply > 0.72
    alterparam fine=5
  end
end
if ring_ghz >= 3 & ring_ghz < 4.3
  alterparam coarse=2
  alterparam fine=0
  if vsupply < 0.68
    alterparam fine=4
  end
  if vsupply > 0.72
    alterparam coarse=1
    alterparam fine=5
  end
end
if ring_ghz >= 4.3
  alterparam coarse=2
  alterparam fine=7
  if vsupply < 0.68
    alterparam coarse=3
    alterparam fine=4
  end
  if vsupply > 0.72
    alterparam fine=5
  end
end

* biasgen and cpump to their clocked steady state
* A 1 Gohm shunt gives the operating point, and is made negligible again for
* the whole IP, where it would leak about 0.5 nA from vctrl.
option gmin=1e-10 rshunt=1e9
alterparam prep=1
reset
let prep_end = tfirst + 125 * tref
tran 2p $&prep_end 0 2p
let at = tfirst + 123.75 * tref
let vring_level = 0
meas tran vring_level find v(vring) at=$&at
if vring_level < 0.3
  echo "FAIL prep, no clocked steady state"
  quit
end
meas tran iref_level find v(iref) at=$&at
meas tran drive_level find v(xbias.drive) at=$&at
meas tran mirror_gate_level find v(xbias.mirror_gate) at=$&at
meas tran dump_level find v(xbias.dump) at=$&at
meas tran vref_level find v(xbias.vref) at=$&at
meas tran start_level find v(xbias.start) at=$&at
meas tran bias_n_level find v(xbias.bias_n) at=$&at
meas tran bias_p_level find v(xbias.bias_p) at=$&at
meas tran mirror_level find v(xbias.mirror) at=$&at
meas tran tail_level find v(xbias.tail) at=$&at
meas tran pump_bias_p_level find v(xpump.bias_p) at=$&at
meas tran pump_comp_mid_level find v(xpump.comp_mid) at=$&at
meas tran pump_bias_n_level find v(xpump.bias_n) at=$&at
alterparam vring_start=$&vring_level
alterparam iref_start=$&iref_level
alterparam drive_start=$&drive_level
alterparam mirror_gate_start=$&mirror_gate_level
alterparam dump_start=$&dump_level
alterparam vref_start=$&vref_level
alterparam start_start=$&start_level
alterparam bias_n_start=$&bias_n_level
alterparam bias_p_start=$&bias_p_level
alterparam mirror_start=$&mirror_level
alterparam tail_start=$&tail_level
alterparam pump_bias_p_start=$&pump_bias_p_level
alterparam pump_comp_mid_start=$&pump_comp_mid_level
alterparam pump_bias_n_start=$&pump_bias_n_level
echo "RESULT prep vring_v=$&vring_level dump_v=$&dump_level pump_bias_p_v=$&pump_bias_p_level"
let vfb = vring_level / 2
set vfb_value = $&vfb
option rshunt=1e18
alterparam prep=0

* vctrl search on the free ring
* Secant steps on the mean of eight periods, five runs at most, until eight
* ring periods are one reference period within 0.25%, 4 ps at the first
* reference edge, which the pump then pulls in. Below that the free runs
* scatter by about 0.1%, and the secant wanders. The search state lives in
* the const plot, as each run makes a new plot.
setplot const
let target = tref / 8
let tfree = 3.5 * tref
let v_now = 0.45
let v_last = 0
let p_last = 0
let runs = 0
let offset_pct = 100
while runs < 5
  alterparam lock=0
  alterparam vctrl=$&v_now
  reset
  tran 1p $&tfree 0 1p uic
  let vfb = $vfb_value
  let t_own8 = 0
  let t_own16 = 0
  meas tran t_own8 when v(xip.fbp)=$&vfb rise=8
  meas tran t_own16 when v(xip.fbp)=$&vfb rise=16
  meas tran t_ref_free when v(xip.refp)=$&vfb rise=1
  let free_period = (t_own16 - t_own8) / 8
  if free_period <= 0
    echo "FAIL search, fewer than 16 ring edges"
    quit
  end
  set free_period_value = $&free_period
  set t_lock_value = $&t_own8
  set t_ref_value = $&t_ref_free
  setplot const
  let free_period = $free_period_value
  let offset_pct = 100 * (free_period - target) / target
  echo "search vctrl $&v_now free_period $&free_period offset_pct $&offset_pct"
  let vctrl_found = v_now
  let runs = runs + 1
  if abs(offset_pct) < 0.25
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
let ref_latency = $t_ref_value - tfirst
let t_lock = $t_lock_value - ref_latency
echo "RESULT search vctrl_v=$&vctrl_found offset_pct=$&offset_pct runs=$&runs ref_latency=$&ref_latency"
if abs(offset_pct) > 0.25
  echo "FAIL search"
  set failed = ( $failed search )
end
set vctrl_value = $&vctrl_found
set t_lock_value = $&t_lock

* three runs, the reference stopped low and then high after five reference
* edges, three of them with the pump on, and then one reference pulse
* missing (level 2), the 22nd, after 19 periods with the pump on for the loop
* to settle. A stopped run lasts until two div8 periods after the watchdog,
* with four time-outs of at most the timer's RC before it. The missing-pulse
* run lasts 30 reference periods after the gap, long enough for the loop to
* settle again, and the watchdog must not act in it.
foreach level 0 1 2
  setplot const
  if missing_only > 0.5 & $level < 2
    continue
  end
  if stopped_only > 0.5 & $level = 2
    continue
  end
  let t_pump = $t_lock_value + tref + 100p
  let t_stop = $t_lock_value + (4.75 - 0.5 * $level) * tref
  let t_end = t_stop + 4 * (tref + timer_rc) + 3 * tref
  alterparam gap=0
  alterparam stop_level=$level
  if $level = 2
    let t_stop = $t_lock_value + 20.75 * tref
    let t_end = t_stop + 30 * tref
    alterparam gap=1
    alterparam stop_level=0
  end
  set t_pump_value = $&t_pump
  set t_stop_value = $&t_stop
  set t_end_value = $&t_end
  alterparam lock=1
  alterparam vctrl=$vctrl_value
  alterparam tfirst=$t_lock_value
  alterparam t_pump=$t_pump_value
  alterparam t_stop=$t_stop_value
  reset
  tran 1p $t_end_value 0 1p uic
  let vfb = $vfb_value
  let vhalf = vsupply / 2
  let t_stop = $t_stop_value
  let t_end = $t_end_value

  set wr_singlescale
  set wr_vecnames
  if $level = 0
    wrdata stopped_low.txt v(vctrl) v(xip.vcp) v(xip.xpump.dummy) v(xip.win) v(timeout) v(xip.refp) v(xip.fbp) v(cp_en) v(xip.up) v(xip.dn) v(q)
    wrdata sample_low.txt v(xip.xpump.sample) v(xip.xpump.held)
  end
  if $level = 1
    wrdata stopped_high.txt v(vctrl) v(xip.vcp) v(xip.xpump.dummy) v(xip.win) v(timeout) v(xip.refp) v(xip.fbp) v(cp_en) v(xip.up) v(xip.dn) v(q)
    wrdata sample_high.txt v(xip.xpump.sample) v(xip.xpump.held)
  end
  if $level = 2
    wrdata missing.txt v(xip.vring) v(xip.sel) v(xip.xbias.drive) v(vctrl) v(xip.vcp) v(xip.xpump.dummy) v(xip.win) v(timeout) v(xip.refp) v(xip.fbp) v(cp_en) v(xip.up) v(xip.dn) v(q)
    wrdata sample_missing.txt v(xip.xpump.sample) v(xip.xpump.held) v(xip.xpump.hold) v(xip.xpump.commit) v(xip.xbias.sinkb) v(xip.xbias.sink_gate) i(vsupply)
  end

  * detector error of the three windows with the pump on
  * The error is fb's gated edge less the reference's, positive for a fast ring.
  let t_pump = $t_pump_value
  let k = 3
  while k <= 5
    let t_ref_edge = -1
    let t_fb_edge = -1
    let from = t_pump - 100p + (k - 2.5) * tref
    meas tran t_ref_edge when v(xip.xpfd.ref_gated)=$&vhalf rise=1 td=$&from
    meas tran t_fb_edge when v(xip.xpfd.fb_gated)=$&vhalf rise=1 td=$&from
    let error_ps = 1e12 * (t_ref_edge - t_fb_edge)
    echo "RESULT lock level=$level reference_edge=$&k error_ps=$&error_ps"
    let k = k + 1
  end

  * detector error around and after the missing pulse
  * Edge 22 is the missing one. The window that waits for it ends on edge 23
  * at 625 MHz, or on the select time-out just before it at 312.5 MHz, and
  * the window after it commits nothing either. Edges 17 to 21 show the
  * settled loop before the gap. A period counts as outside the 5 ps lock
  * window from edge 22 on when its error is 5 ps or more or when no gated
  * reference edge reaches the detector within it, and fewer than pawl_ctrl's
  * loss-of-lock count of 8 may be outside.
  if $level = 2
    let outside = 1
    let worst_after_ps = 0
    let k = 17
    while k <= 50
      let t_ref_edge = -1
      let t_fb_edge = -1
      let from = t_pump - 100p + (k - 2.5) * tref
      let from_end = from + tref
      meas tran t_ref_edge when v(xip.xpfd.ref_gated)=$&vhalf rise=1 td=$&from
      meas tran t_fb_edge when v(xip.xpfd.fb_gated)=$&vhalf rise=1 td=$&from
      let compared = (t_ref_edge gt from) & (t_ref_edge lt from_end) & (t_fb_edge gt 0)
      let error_ps = 1e12 * (t_ref_edge - t_fb_edge)
      if compared = 0
        let error_ps = 1e6
      end
      echo "RESULT missing reference_edge=$&k compared=$&compared error_ps=$&error_ps"
      if k >= 23 & abs(error_ps) >= 5
        let outside = outside + 1
      end
      if k >= 26 & abs(error_ps) > abs(worst_after_ps)
        let worst_after_ps = error_ps
      end
      if k = 21
        let k = 22
      end
      let k = k + 1
    end
    if outside >= 8
      echo "FAIL missing periods_outside=$&outside"
      set failed = ( $failed missing_outside )
    end
    echo "RESULT missing worst_error_from_edge_26_ps=$&worst_after_ps"
    * in_window after the eighth edge that found no reference, before the
    * next reference edge: the detector's fb-side sampler must have cleared it
    let t_gap = t_stop + 0.75 * tref
    meas tran window_in_gap find v(in_window) at=$&t_gap
    echo "RESULT missing in_window_in_gap_v=$&window_in_gap periods_outside_window=$&outside"
    * the ring supply before the gap and its peak while the ring waits
    let t_before = t_stop - tref
    let t_after = t_stop + 1.5 * tref
    meas tran vring_before avg v(xip.vring) from=$&t_before to=$&t_stop
    meas tran vring_peak max v(xip.vring) from=$&t_stop to=$&t_after
    let vring_rise_mv = 1e3 * (vring_peak - vring_before)
    echo "RESULT missing vring_before_v=$&vring_before vring_rise_in_gap_mv=$&vring_rise_mv"
    if window_in_gap > vhalf
      echo "FAIL missing in_window"
      set failed = ( $failed missing_in_window )
    end
  end

  * vctrl from the reference stop, until cp_en falls and to the end
  meas tran t_last_ref when v(xip.refp)=$&vfb rise=5
  meas tran v_pump find v(vctrl) at=$&t_pump
  meas tran v_stop find v(vctrl) at=$&t_stop
  let lock_move_mv = 1e3 * (v_stop - v_pump)
  echo "RESULT lock level=$level vctrl_at_pump_on_v=$&v_pump move_in_lock_mv=$&lock_move_mv"
  let t_off = -1
  meas tran t_off when v(cp_en)=$&vhalf fall=1
  let to = t_off
  if t_off < 0
    let to = t_end
  end
  meas tran v_max_on max v(vctrl) from=$&t_stop to=$&to
  meas tran v_min_on min v(vctrl) from=$&t_stop to=$&to
  meas tran v_max_all max v(vctrl) from=$&t_stop to=$&t_end
  meas tran v_min_all min v(vctrl) from=$&t_stop to=$&t_end
  meas tran vcp_peak max v(xip.vcp) from=$&t_stop to=$&t_end
  let move_on_mv = 1e3 * abs(v_max_on - v_stop)
  if abs(v_min_on - v_stop) > abs(v_max_on - v_stop)
    let move_on_mv = 1e3 * abs(v_min_on - v_stop)
  end
  let move_all_mv = 1e3 * abs(v_max_all - v_stop)
  if abs(v_min_all - v_stop) > abs(v_max_all - v_stop)
    let move_all_mv = 1e3 * abs(v_min_all - v_stop)
  end
  let t_off_ns = 1e9 * (t_off - t_stop)
  echo "RESULT stopped level=$level vctrl_v=$&v_stop move_cp_en_high_mv=$&move_on_mv move_total_mv=$&move_all_mv cp_en_off_ns=$&t_off_ns vcp_peak_v=$&vcp_peak"
  * A missing pulse must leave cp_en high; a stopped reference must drop it.
  let watchdog_wrong = t_off lt 0
  if $level = 2
    let watchdog_wrong = t_off gt 0
  end
  if watchdog_wrong | move_on_mv > 10 | move_all_mv > 10
    echo "FAIL stopped level=$level vctrl"
    set failed = ( $failed vctrl_$level )
  end

  * ring edges in each div8 period from the last reference edge on
  let periods = 0
  let after_off = 0
  let wrong = 0
  let t_q = 0
  meas tran t_q when v(q)=$&vhalf rise=1 td=$&t_last_ref
  while t_q > 0
    let t_next = -1
    let from_q = t_q + 1p
    meas tran t_next when v(q)=$&vhalf rise=1 td=$&from_q
    if t_next < 0
      break
    end
    let count = 0
    let t_edge = t_q
    let from_edge = t_q
    while t_edge < t_next
      let t_edge = 1
      meas tran t_edge when v(xip.fbp)=$&vfb rise=1 td=$&from_edge
      if t_edge < t_next
        let count = count + 1
      end
      let from_edge = t_edge + 1p
    end
    let periods = periods + 1
    let length_ns = 1e9 * (t_next - t_q)
    echo "RESULT ring level=$level div8_period=$&periods edges=$&count length_ns=$&length_ns"
    if count <> 8
      let wrong = wrong + 1
    end
    if t_off > 0 & t_q > t_off
      let after_off = after_off + 1
    end
    let t_q = t_next
  end
  echo "RESULT ring level=$level div8_periods=$&periods after_cp_en_off=$&after_off wrong_counts=$&wrong"
  let ring_wrong = (wrong gt 0) | (after_off lt 2)
  if $level = 2
    let ring_wrong = (wrong gt 0) | (t_off gt 0)
  end
  if ring_wrong
    echo "FAIL ring level=$level"
    set failed = ( $failed ring_$level )
  end
end

echo "RESULT failed=$failed"
.endc

.end
