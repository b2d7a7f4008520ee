* biasgen's pump reference into a copy of cpump's input diode, at 625 and 312.5 MHz
* Run from a folder under build with the corner header beside it. It gives
* the figures that benches/div8_selgen.sp and benches/inject.sp stand in for
* with a current source, and that selgen's comparison limit is timed on.

.include header.spice
.include ../../../circuits/refrx.sp
.include ../../../circuits/biasgen.sp

.param tref=1.6n tedge=20p

Vsupply vdd 0 {vdd}

* reference, 50 ohm source with 20 ps edges, through refrx as in the IP
Vref ref_source 0 PULSE(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
Rref ref_source ref_in 50
Xrefrx ref_in refp refn vring vdd 0 refrx

* biasgen at the reset trim (10), the ring as a resistor on vring, as in the
* prep run of benches/stopped_reference.sp
Xbias refp 0 0 0 vdd iref itimer vring vdd 0 biasgen
Rring vring 0 3.25k

* selgen's timer diode, nfin=4 at l=84n, through a meter
Vmeter_timer vdd timer_top 0
Nmp_itimer itimer itimer timer_top vdd pmos_lvt nfin=4 l=84n
Cw_itimer itimer 0 {cwire}

* cpump's input diode, nfin=32 at l=84n, through a meter
Vmeter vdd diode_top 0
Nmp_diode iref iref diode_top vdd pmos_lvt nfin=32 l=84n
Cw_iref iref 0 {cwire}

.option method=trap
.csparam vsupply={vdd}

.control
set noaskquit
set failed = none
option gmin=1e-10 rshunt=1e9
* The switched-capacitor bias settles by packets, so the run is counted in
* reference periods: 112 from the first edge, iref and itimer averaged over
* the last 16 and compared with the 16 that ended 32 periods earlier, and
* vring read at the same phase of both.
foreach period 1.6e-9 3.2e-9
  alterparam tref=$period
  reset
  let t_end = 1n + 112 * $period
  let t_from = t_end - 16 * $period
  let t_early_end = t_end - 32 * $period
  let t_early = t_early_end - 16 * $period
  tran 2p $&t_end 0 2p
  let iref_mean = 0
  let iref_early = 0
  let timer_mean = 0
  let timer_early = 0
  let vring_late = -1
  let vring_early = -1
  meas tran iref_mean avg i(vmeter) from=$&t_from to=$&t_end
  meas tran iref_early avg i(vmeter) from=$&t_early to=$&t_early_end
  meas tran timer_mean avg i(vmeter_timer) from=$&t_from to=$&t_end
  meas tran timer_early avg i(vmeter_timer) from=$&t_early to=$&t_early_end
  meas tran vring_late find v(vring) at=$&t_from
  meas tran vring_early find v(vring) at=$&t_early
  let iref_ua = 1e6 * iref_mean
  let timer_ua = 1e6 * timer_mean
  let drift_pct = 100 * (iref_mean - iref_early) / iref_mean
  let timer_drift_pct = 100 * (timer_mean - timer_early) / timer_mean
  let vring_drift_mv = 1e3 * (vring_late - vring_early)
  let fref_mhz = 1e-6 / $period
  echo "RESULT iref fref_mhz=$&fref_mhz iref_ua=$&iref_ua itimer_ua=$&timer_ua drift_pct=$&drift_pct itimer_drift_pct=$&timer_drift_pct vring_v=$&vring_late vring_drift_mv=$&vring_drift_mv"
  if iref_mean < 1e-6 | timer_mean < 0.5e-6 | vring_early lt 0 | abs(drift_pct) > 1 | abs(timer_drift_pct) > 1 | abs(vring_drift_mv) > 0.5
    echo "FAIL iref fref_mhz=$&fref_mhz"
    set failed = ( $failed iref )
  end
end
echo "RESULT failed=$failed"
.endc

.end
