* ring free run at fixed codes and vctrl, or over a vctrl ramp
.include header.spice
.include ../../../circuits/varload.sp
.include ../../../circuits/delay_stage.sp
.include ../../../circuits/mux_stage.sp
.include ../../../circuits/ringstart.sp
.include ../../../circuits/ring.sp

.param coarse=2 fine=4 vctrl=0.43 vring=0.58
.param ramp=0 vlo=0.28 vhi=0.58 tsettle=1n tramp=12n tfree=5n

* code bits
.param c1bit={floor(coarse/2)} c0bit={coarse-2*floor(coarse/2)}
.param f2bit={floor(fine/4)} f1bit={floor((fine-4*floor(fine/4))/2)} f0bit={fine-2*floor(fine/2)}

* ramp form
.param vstart={ramp > 0.5 ? vlo : vctrl} vend={ramp > 0.5 ? vhi : vctrl}
.param tstop={ramp > 0.5 ? tsettle+tramp : tfree}

* supplies
Vdd vdd 0 {vdd}
Vring vring 0 {vring}
Vctrl vctrl 0 PWL(0 {vstart} {tsettle} {vstart} {tsettle+tramp} {vend})
Vramp ramp_flag 0 {ramp}

* codes, select and reference, static behind a driver's resistance
Rc0 c0 c0_driver 1k
Vc0 c0_driver 0 {vdd*c0bit}
Rc1 c1 c1_driver 1k
Vc1 c1_driver 0 {vdd*c1bit}
Rf0 f0 f0_driver 1k
Vf0 f0_driver 0 {vdd*f0bit}
Rf1 f1 f1_driver 1k
Vf1 f1_driver 0 {vdd*f1bit}
Rf2 f2 f2_driver 1k
Vf2 f2_driver 0 {vdd*f2bit}
Rsel sel 0 1k
Rselb selb vdd 1k
Rrefp refp 0 1k
Rrefn refn vdd 1k

Xring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd 0 ring

* readers of fbp and fbn
* One nfin=8 inverter a side stands for the four nfin=2 inputs of div8, selgen, pfd and outbuf.
Nread_p_n read_p fbp 0 0 nmos_lvt nfin=8 l=21n
Nread_p_p read_p fbp vdd vdd pmos_lvt nfin=8 l=21n
Nread_n_n read_n fbn 0 0 nmos_lvt nfin=8 l=21n
Nread_n_p read_n fbn vdd vdd pmos_lvt nfin=8 l=21n
Cread_p read_p 0 2f
Cread_n read_n 0 2f

* start from a state the loop cannot hold
.ic v(fbp)=0 v(fbn)={vring} v(xring.stage1n)={vring} v(xring.stage1p)=0 v(xring.stage2p)={vring} v(xring.stage2n)=0

* 1 Tohm shunts, as the off fine switches leave the varactors' tune nodes
* floating and the operating point at ff and -40 C singular without them
.option method=trap rshunt=1e12
.tran 1p {tstop}

* The fixed form prints the frequency over four cycles after start-up and the stage edges. The ramp form writes
* fbp, fbn and vctrl against time (ramp.txt), from which f(vctrl) is read cycle by cycle.
.control
run
if v(ramp_flag)[0] < 0.5
  meas tran cycle_start when v(fbp)=v(fbn) rise=3
  meas tran cycle_end when v(fbp)=v(fbn) rise=7
  meas tran iring avg i(Vring) from=cycle_start to=cycle_end
  let freq_ghz = 4/(cycle_end - cycle_start)/1e9
  let iring_ma = -iring*1e3
  echo "freq_ghz = $&freq_ghz"
  echo "iring_ma = $&iring_ma"

  * Stage edges, at half of vring. Skew is the rise delay of an output less its fall
  * delay, each taken from the input edge that causes it. The mux_stage outputs
  * (stage1) are compared with the first delay stage's (stage2).
  let half = v(vring)[0]/2
  meas tran mux_p_in_fall when v(fbn)=$&half fall=1 td=$&cycle_start
  meas tran mux_p_rise when v(xring.stage1p)=$&half rise=1 td=$&mux_p_in_fall
  meas tran mux_p_in_rise when v(fbn)=$&half rise=1 td=$&mux_p_rise
  meas tran mux_p_fall when v(xring.stage1p)=$&half fall=1 td=$&mux_p_in_rise
  meas tran mux_p_next when v(xring.stage1p)=$&half rise=1 td=$&mux_p_fall
  let mux_p_skew_ps = ((mux_p_rise - mux_p_in_fall) - (mux_p_fall - mux_p_in_rise))*1e12
  let mux_p_duty = (mux_p_fall - mux_p_rise)/(mux_p_next - mux_p_rise)
  echo "mux_p_skew_ps = $&mux_p_skew_ps  mux_p_duty = $&mux_p_duty"
  meas tran mux_n_in_fall when v(fbp)=$&half fall=1 td=$&cycle_start
  meas tran mux_n_rise when v(xring.stage1n)=$&half rise=1 td=$&mux_n_in_fall
  meas tran mux_n_in_rise when v(fbp)=$&half rise=1 td=$&mux_n_rise
  meas tran mux_n_fall when v(xring.stage1n)=$&half fall=1 td=$&mux_n_in_rise
  meas tran mux_n_next when v(xring.stage1n)=$&half rise=1 td=$&mux_n_fall
  let mux_n_skew_ps = ((mux_n_rise - mux_n_in_fall) - (mux_n_fall - mux_n_in_rise))*1e12
  let mux_n_duty = (mux_n_fall - mux_n_rise)/(mux_n_next - mux_n_rise)
  echo "mux_n_skew_ps = $&mux_n_skew_ps  mux_n_duty = $&mux_n_duty"
  meas tran delay_p_in_fall when v(xring.stage1p)=$&half fall=1 td=$&cycle_start
  meas tran delay_p_rise when v(xring.stage2p)=$&half rise=1 td=$&delay_p_in_fall
  meas tran delay_p_in_rise when v(xring.stage1p)=$&half rise=1 td=$&delay_p_rise
  meas tran delay_p_fall when v(xring.stage2p)=$&half fall=1 td=$&delay_p_in_rise
  meas tran delay_p_next when v(xring.stage2p)=$&half rise=1 td=$&delay_p_fall
  let delay_p_skew_ps = ((delay_p_rise - delay_p_in_fall) - (delay_p_fall - delay_p_in_rise))*1e12
  let delay_p_duty = (delay_p_fall - delay_p_rise)/(delay_p_next - delay_p_rise)
  echo "delay_p_skew_ps = $&delay_p_skew_ps  delay_p_duty = $&delay_p_duty"
  meas tran delay_n_in_fall when v(xring.stage1n)=$&half fall=1 td=$&cycle_start
  meas tran delay_n_rise when v(xring.stage2n)=$&half rise=1 td=$&delay_n_in_fall
  meas tran delay_n_in_rise when v(xring.stage1n)=$&half rise=1 td=$&delay_n_rise
  meas tran delay_n_fall when v(xring.stage2n)=$&half fall=1 td=$&delay_n_in_rise
  meas tran delay_n_next when v(xring.stage2n)=$&half rise=1 td=$&delay_n_fall
  let delay_n_skew_ps = ((delay_n_rise - delay_n_in_fall) - (delay_n_fall - delay_n_in_rise))*1e12
  let delay_n_duty = (delay_n_fall - delay_n_rise)/(delay_n_next - delay_n_rise)
  echo "delay_n_skew_ps = $&delay_n_skew_ps  delay_n_duty = $&delay_n_duty"
else
  wrdata ramp.txt v(fbp) v(fbn) v(vctrl)
end
.endc
.end
