* div8 and selgen on an ideal ring clock and a reference at eight ring periods

.include header.spice
.include ../../../circuits/div8.sp
.include ../../../circuits/selgen.sp

* tr ring period, e reference offset at the source, vring ring swing
.param tr=200p e=0 vring=0.58 tedge=15p
.param vhalf={vdd/2} vfb={vring/2}

Vdd vdd 0 {vdd}
Vring vring 0 {vring}

* ring clock, fbp rising at every multiple of tr
* The drivers run from vring, so fbp and fbn swing like the real ring outputs.
Vclkp clkp 0 PULSE({vdd} 0 {tr-tedge/2} {tedge} {tedge} {tr/2-tedge} {tr})
Vclkn clkn 0 PULSE(0 {vdd} {tr-tedge/2} {tedge} {tedge} {tr/2-tedge} {tr})
Nmn_dp fbp clkp 0 0 nmos_lvt nfin=4 l=21n
Nmp_dp fbp clkp vring vring pmos_lvt nfin=4 l=21n
Nmn_dn fbn clkn 0 0 nmos_lvt nfin=4 l=21n
Nmp_dn fbn clkn vring vring pmos_lvt nfin=4 l=21n

* other readers of the ring nodes, two nfin=2 pairs a side
Nmn_lp1 loadp1 fbp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lp1 loadp1 fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_lp2 loadp2 fbp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lp2 loadp2 fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_ln1 loadn1 fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_ln1 loadn1 fbn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_ln2 loadn2 fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_ln2 loadn2 fbn vdd vdd pmos_lvt nfin=2 l=21n
* div8 reads fbp only, so fbn gets one more pair to stay balanced
Nmn_ln3 loadn3 fbn 0 0 nmos_lvt nfin=2 l=21n
Nmp_ln3 loadn3 fbn vdd vdd pmos_lvt nfin=2 l=21n

* reference, 50 ohm source and two inverters
* It runs normally until 62 tr, stops low until 78 tr, runs again and
* stops high at 82 tr. Each switch falls inside a phase at that level.
Vrefa refa 0 PULSE(0 {vdd} {8*tr+e-tedge/2} {tedge} {tedge} {4*tr-tedge} {8*tr})
Bref refsrc 0 V = time < 62*tr ? v(refa) : time < 78*tr ? 0 : time < 82*tr ? v(refa) : vdd
Rref refsrc refin 50
Nmn_r1 refmid refin 0 0 nmos_lvt nfin=2 l=21n
Nmp_r1 refmid refin vdd vdd pmos_lvt nfin=2 l=21n
Nmn_r2 refp refmid 0 0 nmos_lvt nfin=4 l=21n
Nmp_r2 refp refmid vdd vdd pmos_lvt nfin=4 l=21n
* multiplexer and detector inputs on refp
Nmn_lr1 loadr1 refp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lr1 loadr1 refp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_lr2 loadr2 refp 0 0 nmos_lvt nfin=2 l=21n
Nmp_lr2 loadr2 refp vdd vdd pmos_lvt nfin=2 l=21n

* injection enable, low from 26 tr to 50 tr
Venable ensrc 0 PWL(0 {vdd} {26*tr} {vdd} {26*tr+20p} 0 {50*tr} 0 {50*tr+20p} {vdd})
Nmn_e1 enmid ensrc 0 0 nmos_lvt nfin=1 l=21n
Nmp_e1 enmid ensrc vdd vdd pmos_lvt nfin=1 l=21n
Nmn_e2 inj_en enmid 0 0 nmos_lvt nfin=1 l=21n
Nmp_e2 inj_en enmid vdd vdd pmos_lvt nfin=1 l=21n

* blocks under test
Vdut vdut 0 {vdd}
Xdiv fbp sel d7 q vdut 0 div8
Xsel fbp fbn refp d7 inj_en sel selb win vdut 0 selgen

* multiplexer select switches, nfin=14 a side, detector window and logic input
Nmn_ls loads sel 0 0 nmos_lvt nfin=14 l=21n
Nmp_ls loads sel vdd vdd pmos_lvt nfin=14 l=21n
Nmn_lb loadb selb 0 0 nmos_lvt nfin=14 l=21n
Nmp_lb loadb selb vdd vdd pmos_lvt nfin=14 l=21n
Nmn_lw loadw win 0 0 nmos_lvt nfin=2 l=21n
Nmp_lw loadw win vdd vdd pmos_lvt nfin=2 l=21n
Nmn_lq loadq q 0 0 nmos_lvt nfin=1 l=21n
Nmp_lq loadq q vdd vdd pmos_lvt nfin=1 l=21n

* wire loads
Cw_fbp fbp 0 {cwire}
Cw_fbn fbn 0 {cwire}
Cw_refp refp 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_selb selb 0 {cwire}
Cw_win win 0 {cwire}
Cw_d7 d7 0 {cwire}
Cw_q q 0 {cwire}
Cw_inj inj_en 0 {cwire}

* counter at its start state, select low, enable already through
.ic v(xdiv.q0)=0 v(xdiv.q1)={vdd} v(xdiv.q2)=0 v(xdiv.q3)={vdd}
.ic v(xsel.latch)=0 v(xsel.latchb)={vdd} v(xsel.enable)={vdd} v(xsel.enhalf)=0

.option method=trap
.tran 0.5p {98*tr} 0 {tr/200}
.csparam tr={tr} vhalf={vhalf} vfb={vfb} vsupply={vdd}

.control
run

* first period: d7 after the 7th edge, sel on the 7th falling edge
meas tran d7_delay trig v(fbp) val=$&vfb rise=7 targ v(d7) val=$&vhalf rise=1
meas tran sel_rise_delay trig v(fbp) val=$&vfb fall=7 targ v(sel) val=$&vhalf rise=1
meas tran sel_rise_margin trig v(sel) val=$&vhalf rise=1 targ v(fbp) val=$&vfb rise=8
meas tran selb_at_sel_rise find v(selb) when v(sel)=$&vhalf rise=1
meas tran win_rise_delay trig v(fbp) val=$&vfb fall=7 targ v(win) val=$&vhalf rise=1

* first period: sel falls once fb and ref are both high
meas tran t_fb8 when v(fbp)=$&vfb rise=8
meas tran t_ref1 when v(refp)=$&vhalf rise=1
meas tran t_sel_fall when v(sel)=$&vhalf fall=1
meas tran t_win_fall when v(win)=$&vhalf fall=1
meas tran selb_at_sel_fall find v(selb) when v(sel)=$&vhalf fall=1
let e_port = t_ref1 - t_fb8
let sel_fall_delay = t_sel_fall - t_fb8
if t_ref1 > t_fb8
  let sel_fall_delay = t_sel_fall - t_ref1
end
let win_after_fb8 = t_win_fall - t_fb8

* restart: the next d7 follows the 15th edge, the third select the 23rd fall
meas tran d7_delay2 trig v(fbp) val=$&vfb rise=15 targ v(d7) val=$&vhalf rise=2
meas tran sel_rise_delay3 trig v(fbp) val=$&vfb fall=23 targ v(sel) val=$&vhalf rise=3
meas tran sel_high3 trig v(sel) val=$&vhalf rise=3 targ v(sel) val=$&vhalf fall=3

* injection off: no select, divided clock at 8 tr
let from = 29*tr
let to = 50*tr
meas tran sel_max_off max v(sel) from=$&from to=$&to
let td = 30*tr
meas tran q_period trig v(q) val=$&vhalf rise=1 td=$&td targ v(q) val=$&vhalf rise=2 td=$&td
meas tran t_q_rise when v(q)=$&vhalf rise=1 td=$&td
let td = t_q_rise
meas tran t_q_fall when v(q)=$&vhalf fall=1 td=$&td
let q_high = t_q_fall - t_q_rise
let q_period_tr = q_period / tr
let q_duty = q_high / q_period

* injection back on: the first select on the 55th falling edge
let td = 52*tr
meas tran sel_rise_back trig v(fbp) val=$&vfb fall=55 targ v(sel) val=$&vhalf rise=1 td=$&td

* reference stopped low: sel falls by the timeout after the 64th and 72nd edges
let td = 63*tr
meas tran timeout1 trig v(fbp) val=$&vfb rise=64 targ v(sel) val=$&vhalf fall=1 td=$&td
let td = 71*tr
meas tran timeout2 trig v(fbp) val=$&vfb rise=72 targ v(sel) val=$&vhalf fall=1 td=$&td
let td = 70*tr
meas tran d7_after_timeout trig v(fbp) val=$&vfb rise=71 targ v(d7) val=$&vhalf rise=1 td=$&td

* reference back, then stopped high: one select at 80 tr, none after
let td = 79*tr
meas tran sel_fall_resume trig v(fbp) val=$&vfb rise=80 targ v(sel) val=$&vhalf fall=1 td=$&td
let from = 83*tr
let to = 98*tr
meas tran sel_max_high max v(sel) from=$&from to=$&to
let td = 86*tr
meas tran d7_free trig v(fbp) val=$&vfb rise=87 targ v(d7) val=$&vhalf rise=1 td=$&td

* supply current of the two blocks over the first three injected periods
let to = 24*tr
meas tran i_dut avg i(Vdut) from=0 to=$&to
let power_uw = -1e6 * i_dut * vsupply

print e_port sel_fall_delay win_after_fb8 q_period_tr q_duty power_uw
write div8_selgen.raw v(fbp) v(fbn) v(refp) v(sel) v(selb) v(win) v(d7) v(q) v(inj_en) v(xsel.enable) v(xsel.timeout)
.endc

.end
