* behavioural ring, same ports as circuits/ring.sp

* One stage: a cap ramps between the rails at a current set by vctrl, and the
* output switches where the ramp crosses mid-supply. A stage delay is then
* 1/(8 f) with f = fmid exp(kvco (vctrl - vmid)).
* The soft input and output edges stretch every delay by 5.5%, so the ramp
* current carries a fixed 1.0553 to put the ring back on fmid. The edges are
* kept soft on purpose, because a current that reverses within one time step
* snaps the delay onto the time grid and hides the vctrl tuning.
.subckt ramp_stage in out outb vctrl vdd vss params: fmid=5g kvco=0.3 vmid=0.35 cramp=10f
Bramp vss x I = {4.2212*cramp*vdd*fmid} * exp({kvco}*(v(vctrl)-{vmid}))
+ * ( 0.5*(1+tanh((v(in)-{vdd/2})/150m)) * max(0, min(1, ({vdd}-v(x))/5m))
+   - 0.5*(1-tanh((v(in)-{vdd/2})/150m)) * max(0, min(1, v(x)/5m)) )
Cramp x vss {cramp}
Rkeep x vss 1g
Bout out vss V = {vdd}*0.5*(1+tanh((v(x)-{vdd/2})/50m))
Boutb outb vss V = {vdd} - v(out)
.ends ramp_stage

.subckt ring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd vss params: fmid=5g kvco=0.3 vmid=0.35

* multiplexer input
* The blend is exact only while sel is at a rail, and sel only moves while the
* selected and the new input are equal, so no glitch reaches the first stage.
Bmux mux_in vss V = (v(sel)*v(refp) + ({vdd}-v(sel))*v(fbp)) / {vdd}

* four stages
Xstage0 mux_in n0p n0n vctrl vdd vss ramp_stage fmid={fmid} kvco={kvco} vmid={vmid}
Xstage1 n0p n1p n1n vctrl vdd vss ramp_stage fmid={fmid} kvco={kvco} vmid={vmid}
Xstage2 n1p n2p n2n vctrl vdd vss ramp_stage fmid={fmid} kvco={kvco} vmid={vmid}

* crossed into the last stage for the ring's odd inversion
Xstage3 n2n fbp fbn vctrl vdd vss ramp_stage fmid={fmid} kvco={kvco} vmid={vmid}
.ends ring
