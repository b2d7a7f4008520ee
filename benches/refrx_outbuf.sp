* refrx and outbuf testbench
.include header.spice
.include ../../../circuits/refrx.sp
.include ../../../circuits/outbuf.sp
.include ../../../circuits/mux_stage.sp
.include ../../../circuits/varload.sp

* 1 Tohm shunts, as the off fine switches leave the varactors' tune nodes
* floating and the operating point at ff and -40 C singular without them
.option method=trap rshunt=1e12
.param vring=0.58 vctrl=0.5
.param tref625=1.6n tref312=3.2n
.param t25=400p t50=200p t65={1n/6.5}

* next-stage load, one inverter, nfin=2 unless given
.subckt load_inverter a vdd vss fins=2
Nmn y a vss vss nmos_lvt nfin={fins} l=21n
Nmp y a vdd vdd pmos_lvt nfin={fins} l=21n
Cw_y y vss {cwire}
.ends load_inverter

* oe driver, one nfin=2 inverter
.subckt logic_inverter a y vdd vss
Nmn y a vss vss nmos_lvt nfin=2 l=21n
Nmp y a vdd vdd pmos_lvt nfin=2 l=21n
.ends logic_inverter

* first ring stage on the reference path, outputs into their varloads
.subckt mux_load refp refn vring vctrl vdd vss
Xmux vss vdd refp refn vdd vss outp outn vdd vdd vring vdd vss mux_stage
Xloadp outp vctrl vdd vdd vss vdd vss varload
Xloadn outn vctrl vdd vdd vss vdd vss varload
.ends mux_load

* ring-like source, inverter from vring into a node capacitance
.subckt ring_driver a y vring vss cnode=1f
Nmn y a vss vss nmos_lvt nfin=2 l=21n
Nmp y a vring vring pmos_lvt nfin=2 l=21n
Cn y vss {cnode*cscale}
.ends ring_driver

* supplies, one per device under test
Vdd vdd 0 {vdd}
Vring vring 0 {vring}
Vctrl vctrl 0 {vctrl}
Vdd_r625 vdd_r625 0 {vdd}
Vdd_r312 vdd_r312 0 {vdd}
Vring_r625 vring_r625 0 {vring}
Vring_r312 vring_r312 0 {vring}
Vdd_o25 vdd_o25 0 {vdd}
Vdd_o50 vdd_o50 0 {vdd}
Vdd_o65 vdd_o65 0 {vdd}

* refrx at 625 MHz, 50 ohm source with 20 ps edges
Vsrc625 src625 0 pulse(0 {vdd} 200p 20p 20p {tref625/2-20p} {tref625})
Rsrc625 src625 ref625 50
Xrefrx625 ref625 refp625 refn625 vring_r625 vdd_r625 0 refrx
Cw_refp625 refp625 0 {cwire}
Cw_refn625 refn625 0 {cwire}

* loads: mux_stage on both, and pfd, selgen, biasgen on refp
Xmux625 refp625 refn625 vring vctrl vdd 0 mux_load
Xlp625_pfd refp625 vdd 0 load_inverter
Xlp625_sel refp625 vdd 0 load_inverter fins=3
Xlp625_bias refp625 vdd 0 load_inverter fins=4

* refrx at 312.5 MHz, same loads
Vsrc312 src312 0 pulse(0 {vdd} 200p 20p 20p {tref312/2-20p} {tref312})
Rsrc312 src312 ref312 50
Xrefrx312 ref312 refp312 refn312 vring_r312 vdd_r312 0 refrx
Cw_refp312 refp312 0 {cwire}
Cw_refn312 refn312 0 {cwire}
Xmux312 refp312 refn312 vring vctrl vdd 0 mux_load
Xlp312_pfd refp312 vdd 0 load_inverter
Xlp312_sel refp312 vdd 0 load_inverter fins=3
Xlp312_bias refp312 vdd 0 load_inverter fins=4

* outbuf stimulus
* The ring taps get edges of roughly an eighth of the period from the node
* capacitance, and carry the other readers of fbp/fbn (div8, selgen, pfd).
* oe starts high for 2 ns, then its period is five clock periods plus a
* fraction, so each toggle lands at a new phase of the ring clock. Each
* gate output carries bandhold's nfin=1 enable inverter, as in the IP.

* outbuf at 2.5 GHz, seven oe phases
Vckp25 ckp25 0 pulse(0 {vdd} 100p 20p 20p {t25/2-20p} {t25})
Vckn25 ckn25 0 pulse({vdd} 0 100p 20p 20p {t25/2-20p} {t25})
Xdrvp25 ckn25 inp25 vring 0 ring_driver cnode=4f
Xdrvn25 ckp25 inn25 vring 0 ring_driver cnode=4f
Voe25 oesrc25 0 pulse(0 {vdd} 2n 20p 20p {2.5*t25} {5*t25+t25/7})
Xoe25 oesrc25 oe25 vdd 0 logic_inverter
Xoutbuf25 inp25 inn25 oe25 clk25 gate25 vdd_o25 0 outbuf
Xgate25 gate25 vdd 0 load_inverter fins=1
Cw_gate25 gate25 0 {cwire}
Cload25 clk25 0 10f
Xlp25_a inp25 vdd 0 load_inverter
Xlp25_b inp25 vdd 0 load_inverter
Xlp25_c inp25 vdd 0 load_inverter
Xln25_a inn25 vdd 0 load_inverter
Xln25_b inn25 vdd 0 load_inverter
Xln25_c inn25 vdd 0 load_inverter

* outbuf at 5.0 GHz, eleven oe phases
Vckp50 ckp50 0 pulse(0 {vdd} 100p 20p 20p {t50/2-20p} {t50})
Vckn50 ckn50 0 pulse({vdd} 0 100p 20p 20p {t50/2-20p} {t50})
Xdrvp50 ckn50 inp50 vring 0 ring_driver cnode=2f
Xdrvn50 ckp50 inn50 vring 0 ring_driver cnode=2f
Voe50 oesrc50 0 pulse(0 {vdd} 2n 20p 20p {2.5*t50} {5*t50+t50/11})
Xoe50 oesrc50 oe50 vdd 0 logic_inverter
Xoutbuf50 inp50 inn50 oe50 clk50 gate50 vdd_o50 0 outbuf
Xgate50 gate50 vdd 0 load_inverter fins=1
Cw_gate50 gate50 0 {cwire}
Cload50 clk50 0 10f
Xlp50_a inp50 vdd 0 load_inverter
Xlp50_b inp50 vdd 0 load_inverter
Xlp50_c inp50 vdd 0 load_inverter
Xln50_a inn50 vdd 0 load_inverter
Xln50_b inn50 vdd 0 load_inverter
Xln50_c inn50 vdd 0 load_inverter

* outbuf at 6.5 GHz, thirteen oe phases
Vckp65 ckp65 0 pulse(0 {vdd} 100p 15p 15p {t65/2-15p} {t65})
Vckn65 ckn65 0 pulse({vdd} 0 100p 15p 15p {t65/2-15p} {t65})
Xdrvp65 ckn65 inp65 vring 0 ring_driver cnode=1.5f
Xdrvn65 ckp65 inn65 vring 0 ring_driver cnode=1.5f
Voe65 oesrc65 0 pulse(0 {vdd} 2n 20p 20p {2.5*t65} {5*t65+t65/13})
Xoe65 oesrc65 oe65 vdd 0 logic_inverter
Xoutbuf65 inp65 inn65 oe65 clk65 gate65 vdd_o65 0 outbuf
Xgate65 gate65 vdd 0 load_inverter fins=1
Cw_gate65 gate65 0 {cwire}
Cload65 clk65 0 10f
Xlp65_a inp65 vdd 0 load_inverter
Xlp65_b inp65 vdd 0 load_inverter
Xlp65_c inp65 vdd 0 load_inverter
Xln65_a inn65 vdd 0 load_inverter
Xln65_b inn65 vdd 0 load_inverter
Xln65_c inn65 vdd 0 load_inverter

.tran 0.5p 16.5n 0 0.5p

.control
run
let half = v(vdd)[0]/2
let low10 = 0.1*v(vdd)[0]
let low20 = 0.2*v(vdd)[0]
let high80 = 0.8*v(vdd)[0]
let ring_half = v(vring)[0]/2
let ring_low20 = 0.2*v(vring)[0]
let ring_high80 = 0.8*v(vring)[0]

* A failed measure keeps its old value, so each pass first drops the last
* pass's vectors and a failure then shows up as a missing result.

* refrx, third reference edge
* Skew is refp minus refn where they cross vring/2, for both edges, and the
* edges are timed between 20 and 80% of vring.
foreach tag 625 312
  unlet tin_r tin_next tp_r tn_f tp_f tn_r rise_p fall_n fall_p rise_n supply supply_ring
  meas tran tin_r when v(ref$tag)=$&half rise=3
  meas tran tin_next when v(ref$tag)=$&half rise=4
  let period = tin_next - tin_r
  let tstart = tin_r - 20p
  meas tran tp_r when v(refp$tag)=$&ring_half rise=1 td=$&tstart
  meas tran tn_f when v(refn$tag)=$&ring_half fall=1 td=$&tstart
  let tstart_fall = tp_r + 20p
  meas tran tp_f when v(refp$tag)=$&ring_half fall=1 td=$&tstart_fall
  meas tran tn_r when v(refn$tag)=$&ring_half rise=1 td=$&tstart_fall
  meas tran rise_p trig v(refp$tag) val=$&ring_low20 rise=1 td=$&tstart targ v(refp$tag) val=$&ring_high80 rise=1 td=$&tstart
  meas tran fall_n trig v(refn$tag) val=$&ring_high80 fall=1 td=$&tstart targ v(refn$tag) val=$&ring_low20 fall=1 td=$&tstart
  meas tran fall_p trig v(refp$tag) val=$&ring_high80 fall=1 td=$&tstart_fall targ v(refp$tag) val=$&ring_low20 fall=1 td=$&tstart_fall
  meas tran rise_n trig v(refn$tag) val=$&ring_low20 rise=1 td=$&tstart_fall targ v(refn$tag) val=$&ring_high80 rise=1 td=$&tstart_fall
  meas tran supply avg i(vdd_r$tag) from=$&tin_r to=$&tin_next
  meas tran supply_ring avg i(vring_r$tag) from=$&tin_r to=$&tin_next
  let skew_rise_ps = (tp_r - tn_f)*1e12
  let skew_fall_ps = (tp_f - tn_r)*1e12
  let delay_ps = (tp_r - tin_r)*1e12
  let rise_p_ps = rise_p*1e12
  let fall_p_ps = fall_p*1e12
  let rise_n_ps = rise_n*1e12
  let fall_n_ps = fall_n*1e12
  let power_uw = -(supply*v(vdd)[0] + supply_ring*v(vring)[0])*1e6
  echo "result refrx_$tag"
  print skew_rise_ps skew_fall_ps delay_ps power_uw
  print rise_p_ps fall_p_ps rise_n_ps fall_n_ps
end

* outbuf, first enabled stretch: duty, edges and power
foreach tag 25 50 65
  unlet tin_r tin_next tr1 tf1 tr2 rise_t fall_t supply tin_p
  meas tran tin_r when v(inp$tag)=$&ring_half rise=3
  meas tran tin_next when v(inp$tag)=$&ring_half rise=4
  let period = tin_next - tin_r
  let tstart = 1n
  meas tran tr1 when v(clk$tag)=$&half rise=1 td=$&tstart
  meas tran tf1 when v(clk$tag)=$&half fall=1 td=$&tr1
  meas tran tr2 when v(clk$tag)=$&half rise=1 td=$&tf1
  let tedge = tr1 - 30p
  meas tran rise_t trig v(clk$tag) val=$&low20 rise=1 td=$&tedge targ v(clk$tag) val=$&high80 rise=1 td=$&tedge
  meas tran fall_t trig v(clk$tag) val=$&high80 fall=1 td=$&tr1 targ v(clk$tag) val=$&low20 fall=1 td=$&tr1
  let tstop = tr1 + 4*period
  meas tran supply avg i(vdd_o$tag) from=$&tr1 to=$&tstop
  let tback = tr1 - 0.75*period
  meas tran tin_p when v(inp$tag)=$&ring_half rise=1 td=$&tback
  let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
  let delay_ps = (tr1 - tin_p)*1e12
  let rise_ps = rise_t*1e12
  let fall_ps = fall_t*1e12
  let power_uw = -supply*v(vdd)[0]*1e6

* every pulse over the whole run
* A pulse runs from a rising to a falling crossing of 10% of vdd. It is a runt
* if it peaks below 90% of vdd, and its width is taken at vdd/2.
  let high90 = 0.9*v(vdd)[0]
  let pulses = 0
  let runts = 0
  let narrowest = period
  let tnext = 0
  let more = 1
  while more > 0
    let t10_rise = -1
    let t10_fall = -1
    meas tran t10_rise when v(clk$tag)=$&low10 rise=1 td=$&tnext
    if t10_rise > 0
      meas tran t10_fall when v(clk$tag)=$&low10 fall=1 td=$&t10_rise
    end
    if t10_fall > t10_rise
      let pulses = pulses + 1
      meas tran peak max v(clk$tag) from=$&t10_rise to=$&t10_fall
      if peak < high90
        let runts = runts + 1
      end
      let pulse_width = 0
      if peak > half
        meas tran t50_rise when v(clk$tag)=$&half rise=1 td=$&t10_rise
        meas tran t50_fall when v(clk$tag)=$&half fall=1 td=$&t50_rise
        let pulse_width = t50_fall - t50_rise
      end
      if pulse_width < narrowest
        let narrowest = pulse_width
      end
      let tnext = t10_fall
    else
      let more = 0
    end
  end
  let min_pulse_pct = 100*narrowest/(period/2)
  let period_ps = period*1e12
  echo "result outbuf_$tag"
  print period_ps duty_pct delay_ps rise_ps fall_ps power_uw
  print pulses runts min_pulse_pct
end
.endc
.end
