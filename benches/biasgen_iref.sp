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
Nmp_itimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n
Rring vring 0 3.25k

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
* the switched-capacitor bias settles within 150 ns; iref is averaged over
* the last 16 reference periods of 200 ns
foreach period 1.6e-9 3.2e-9
  alterparam tref=$period
  reset
  tran 2p 200n 0 2p
  let t_from = 200n - 16 * $period
  meas tran iref_mean avg i(vmeter) from=$&t_from to=200n
  let t_early = 150n - 16 * $period
  meas tran iref_early avg i(vmeter) from=$&t_early to=150n
  let iref_ua = 1e6 * iref_mean
  let drift_pct = 100 * (iref_mean - iref_early) / iref_mean
  let fref_mhz = 1e-6 / $period
  echo "RESULT iref fref_mhz=$&fref_mhz iref_ua=$&iref_ua drift_150_to_200ns_pct=$&drift_pct"
  if iref_mean < 1e-6 | abs(drift_pct) > 1
    echo "FAIL iref fref_mhz=$&fref_mhz"
    set failed = ( $failed iref )
  end
end
echo "RESULT failed=$failed"
.endc

.end
