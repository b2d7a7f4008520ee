* pawl-tune MDLL loop on behavioural blocks

.include header.spice
.include ../../../benches/behavioural/refrx.sp
.include ../../../benches/behavioural/ring.sp
.include ../../../benches/behavioural/div8.sp
.include ../../../benches/behavioural/selgen.sp
.include ../../../benches/behavioural/pfd.sp
.include ../../../benches/behavioural/cpump.sp
.include ../../../benches/behavioural/lfilter.sp

.param fref=625meg
.param icp=100u
.param r_filter=5k c_ripple=30f c_main=300f
.param vlo=0.17 vhi=0.53 fast_position=0.25

* The ring slows as vctrl rises, as the transistor ring does. It starts 4%
* fast at the fast tap, as the band search leaves it, so the first injected
* periods show about 62 ps of error and lock sits near 0.39 V.
.param kvco=-0.3 vmid=0.35
.param start_fast=1.04
.param v_fast={vlo + fast_position*(vhi-vlo)}
.param f_ring_mid={start_fast*8*fref*exp(-kvco*(v_fast-vmid))}

* sequence
* inj_en rises just after a reference fall, and the first window then opens
* after the next fall, so the first injected edge is the reference rise at
* 4/fref. Preset and pump change just after the rise at 20/fref, which ends
* the 16th injected period.
.param t_inject={0.4n + 2.5/fref + 50p}
.param t_release={0.4n + 20/fref + 50p}
.param periods=100
.param t_stop={t_release + periods/fref}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* reference
Vref ref_source vss PULSE(0 {vdd} 0.4n 20p 20p {0.5/fref-20p} {1/fref})
Rref ref_source ref_in 50
Xrefrx ref_in refp refn vdd vss refrx

* controls
Vinj inj_en vss PWL(0 0 {t_inject} 0 {t_inject+20p} {vdd})
Vpreset preset vss PWL(0 {vdd} {t_release} {vdd} {t_release+20p} 0)
Vfast fast vss {vdd}
Vcp_en cp_en vss PWL(0 0 {t_release} 0 {t_release+20p} {vdd})
Vc1 c1 vss {vdd}
Vc0 c0 vss 0
Vf2 f2 vss {vdd}
Vf1 f1 vss 0
Vf0 f0 vss 0

* biasgen stand-in
Vring vring vss 0.55

* loop
* The detector's up (ring too slow) drives the pump's sink.
Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd vss ring fmid={f_ring_mid} kvco={kvco} vmid={vmid}
Xdiv8 fbp sel d7 q vdd vss div8
Xselgen fbp fbn refp d7 inj_en iref sel selb win timeout vdd vss selgen
Xpfd refp fbp win cp_en timeout up upb dn dnb in_window vdd vss pfd
Xcpump dn dnb up upb iref cp_en preset fast vcp vctrl vc_lo vc_hi vdd vss cpump
+ icp={icp} vlo={vlo} vhi={vhi} fast_position={fast_position}
Xlfilter vcp vctrl vss lfilter r_filter={r_filter} c_ripple={c_ripple} c_main={c_main}

* ring start
* One stage's ramp is forced low at the operating point, because the ring
* would otherwise sit at its metastable point.
.ic v(xring.xstage0.x)=0

* Plain trap (xmu=0.5) rang on the bridge edges and stalled the run in
* sub-femtosecond steps, so we damp it slightly.
.option method=trap xmu=0.45
.tran 0.5p {t_stop} 0 0.5p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.txt v(refp) v(fbp) v(sel) v(vctrl) v(vcp) v(up) v(dn) v(in_window) v(d7) v(timeout)
rusage time
.endc

.end
