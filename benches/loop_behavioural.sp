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
.param kvco=0.3 vmid=0.35

* The ring runs 2% slow at mid-range, as a band search residual would leave it,
* so the preset start shows about 31 ps of error and lock sits near 0.41 V.
.param f_ring_mid=4.9g

.param t_release=8n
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
Vinj inj_en vss {vdd}
Vpreset preset vss PWL(0 {vdd} {t_release} {vdd} {t_release+20p} 0)
Vcp_en cp_en vss PWL(0 0 {t_release} 0 {t_release+20p} {vdd})
Vc1 c1 vss {vdd}
Vc0 c0 vss 0
Vf2 f2 vss {vdd}
Vf1 f1 vss 0
Vf0 f0 vss 0

* biasgen stand-in
Vring vring vss 0.55

* loop
Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd vss ring fmid={f_ring_mid} kvco={kvco} vmid={vmid}
Xdiv8 fbp sel d7 q vdd vss div8
Xselgen fbp fbn refp d7 inj_en sel selb win vdd vss selgen
Xpfd refp fbp win up upb dn dnb in_window vdd vss pfd
Xcpump up upb dn dnb iref cp_en preset vcp vctrl vc_lo vc_hi vdd vss cpump icp={icp}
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
wrdata loop.txt v(refp) v(fbp) v(sel) v(vctrl) v(vcp) v(up) v(dn) v(in_window) v(d7)
rusage time
.endc

.end
