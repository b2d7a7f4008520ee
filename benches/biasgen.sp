* biasgen testbench
.include header.spice
.include ../../../circuits/biasgen.sp

.option method=trap
.param tref625=1.6n tref312=3.2n
.param vlow=0.665 vmid=0.70 vhigh=0.735

* reference driver, two inverters of the kit
.subckt ref_driver a y vdd vss
Nmn1 b a vss vss nmos_lvt nfin=2 l=21n
Nmp1 b a vdd vdd pmos_lvt nfin=2 l=21n
Nmn2 y b vss vss nmos_lvt nfin=2 l=21n
Nmp2 y b vdd vdd pmos_lvt nfin=2 l=21n
Cw_b b vss {cwire}
.ends ref_driver

* ring stand-in
* A current pulse every 200 ps (5 GHz) averaging 0.12 mA and a conductance of
* 0.06 mA at 0.58 V, about the ring at 5 GHz and tt, both stopped while run is
* low, and a stepped DC current for the load step. The current sources wait
* for the end of the supply ramp, because they would otherwise pull vring
* below ground before the pass device turns on.
.subckt ring_load vring run vss
Vshape shape 0 pulse(0 1 100n 25p 25p 50p 200p)
Bpulse vring vss I = v(run) * 0.32m * v(shape)
Bring vring vss I = v(run) * v(vring) / 9.7k
Istep vring vss pwl(0 0 100n 0 110n 0.25m 640n 0.25m 640.1n 0.82m 700n 0.82m 700.1n 0)
.ends ring_load

* charge pump input, diode-connected pMOS
.subckt pump_diode iref vdd
Nmp iref iref vdd vdd pmos_lvt nfin=4 l=42n
.ends pump_diode

* supply: 100 ns ramp, then 0.665, 0.70 and 0.735 V
Vdd vdd 0 pwl(0 0 100n {vdd} 200n {vdd} 205n {vlow} 250n {vlow} 255n {vmid}
+ 300n {vmid} 305n {vhigh} 350n {vhigh} 355n {vmid})

* trim codes 10, 00, 01, 11, 10 at each reference frequency, through a logic
* driver's resistance
Vtrim1 trim1_src 0 pwl(0 0 100n {vdd} 355n {vdd} 355.02n 0 405n 0 405.02n {vdd}
+ 536n {vdd} 536.02n 0 586n 0 586.02n {vdd})
Vtrim0 trim0_src 0 pwl(0 0 380n 0 380.02n {vdd} 430n {vdd} 430.02n 0
+ 561n 0 561.02n {vdd} 611n {vdd} 611.02n 0)
Rtrim1 trim1_src icp_trim1 1k
Rtrim0 trim0_src icp_trim0 1k

* reference, 312.5 MHz up to 456.8 ns and 625 MHz after
* The two sources are offset by 0.4 ns, because edges that coincide to within
* rounding stall the time step. The change-over falls where both are low.
Vsrc312 src312 0 pulse(0 {vmid} 0 20p 20p {tref312/2-20p} {tref312})
Vsrc625 src625 0 pulse(0 {vmid} 0.4n 20p 20p {tref625/2-20p} {tref625})
Bsrc src 0 v=time < 456.8n ? v(src312) : v(src625)
Rsrc src src_r 50
Xdrv src_r ref vdd 0 ref_driver

* device under test and its loads
Vsup vdd vdd_bias 0
Xbias ref sel fbp icp_trim0 icp_trim1 iref itimer vring vdd_bias 0 biasgen
Nmp_itimer itimer itimer vdd vdd pmos_lvt nfin=4 l=84n
Vload vring load 0
Xload load run 0 ring_load

* ring stall of 1.7 ns from 780 ns, sel and fbp high, the stand-in stopped
Vrun run 0 pwl(0 1 780n 1 780.02n 0 781.7n 0 781.72n 1)
Vsel sel_src 0 pwl(0 0 780n 0 780.02n {vmid} 781.7n {vmid} 781.72n 0)
Rsel sel_src sel 1k
Vfbp fbp_src 0 pwl(0 0 780n 0 780.02n 0.58 781.7n 0.58 781.72n 0)
Rfbp fbp_src fbp 1k
Vpump vdd pump 0
Xpump iref pump pump_diode

Cw_ref ref 0 {cwire}
Cw_sel sel 0 {cwire}
Cw_fbp fbp 0 {cwire}
Cw_iref iref 0 {cwire}

* averaging filters for settling, 2 ns on vring and 10 ns on iref
Rmean vring vmean 2k
Cmean vmean 0 1p
Fmean 0 imean Vpump 1
Rimean imean 0 1k
Cimean imean 0 10p

.control
save v(vdd) v(vring) v(vmean) v(imean) v(ref) i(vsup) i(vload) i(vpump) v(sel) v(fbp)
tran 0.5p 790n 0 1p
rusage totiter
echo "tran finished"

* start-up at the corner supply, 312.5 MHz
meas tran vr_start avg v(vring) from=180n to=200n
meas tran ir_start avg i(vpump) from=180n to=200n
let vr_lo = vr_start*0.99
let vr_hi = vr_start*1.01
let ir_lo = ir_start*0.98e3
meas tran t_vr_in when v(vmean)=vr_lo cross=1
meas tran t_vr_over when v(vmean)=vr_hi cross=last from=0 to=200n
meas tran t_ir_in when v(imean)=ir_lo cross=1
meas tran vr_peak max v(vmean) from=0 to=200n
meas tran ir_peak max v(imean) from=0 to=200n

* supply steps
meas tran vr_665 avg v(vring) from=235n to=250n
meas tran vr_700 avg v(vring) from=285n to=300n
meas tran vr_735 avg v(vring) from=335n to=350n
meas tran ir_665 avg i(vpump) from=235n to=248.6n
meas tran ir_700 avg i(vpump) from=285n to=298.6n
meas tran ir_735 avg i(vpump) from=335n to=348.6n
meas tran isup_700 avg i(vsup) from=285n to=300n
meas tran iload_700 avg i(vload) from=285n to=300n
meas tran vr_pp_700 pp v(vring) from=290n to=300n
let sens = ((vr_735-vr_665)/vr_700)/((0.735-0.665)/0.70)
let ipush = ((ir_735-ir_665)/ir_700)/((0.735-0.665)/0.70)
let iown = isup_700-iload_700

* trim codes at 312.5 MHz, windows of three periods
meas tran ir312_00 avg i(vpump) from=370n to=379.6n
meas tran ir312_01 avg i(vpump) from=395n to=404.6n
meas tran ir312_11 avg i(vpump) from=420n to=429.6n
meas tran ir312_10 avg i(vpump) from=445n to=454.6n
meas tran ir312_pp pp i(vpump) from=451.4n to=454.6n
let ripple312 = ir312_pp/ir312_10

* trim codes at 625 MHz, windows of six periods
meas tran ir625_10 avg i(vpump) from=526.4n to=536n
meas tran ir625_pp pp i(vpump) from=534.4n to=536n
meas tran ir625_00 avg i(vpump) from=551.4n to=561n
meas tran ir625_01 avg i(vpump) from=576.4n to=586n
meas tran ir625_11 avg i(vpump) from=601.4n to=611n
let ripple625 = ir625_pp/ir625_10
let ir625_settle = ir625_10*0.98e3
meas tran t625_in when v(imean)=ir625_settle cross=1 from=456n

* load step, 0.43 to 1 mA and back to 0.18 mA
meas tran vr_before avg v(vring) from=620n to=640n
meas tran vr_min min v(vmean) from=640n to=700n
meas tran vr_heavy avg v(vring) from=685n to=700n
meas tran vr_max max v(vmean) from=700n to=760n
meas tran vr_light avg v(vring) from=745n to=760n
meas tran vr_pp_heavy pp v(vring) from=690n to=700n
let undershoot = vr_heavy-vr_min
let overshoot = vr_max-vr_light

* ring stall, vring's peak over the ripple peak before it, and the sink's
* current after the stall has ended
meas tran vr_ripple_peak max v(vring) from=776n to=780n
meas tran vr_stall_peak max v(vring) from=780n to=782n
meas tran vr_stall_end find v(vring) at=781.7n
meas tran isup_stall avg i(vsup) from=781n to=781.7n
meas tran isup_after avg i(vsup) from=785n to=790n
meas tran isup_before avg i(vsup) from=770n to=780n
let stall_rise = vr_stall_peak-vr_ripple_peak

print vr_start ir_start t_vr_in t_vr_over t_ir_in vr_peak ir_peak
print vr_665 vr_700 vr_735 sens ir_665 ir_700 ir_735 ipush
print isup_700 iload_700 iown vr_pp_700
print ir312_00 ir312_01 ir312_10 ir312_11 ir312_pp ripple312
print ir625_00 ir625_01 ir625_10 ir625_11 ir625_pp ripple625 t625_in
print vr_before vr_min vr_heavy vr_max vr_light undershoot overshoot vr_pp_heavy
print vr_ripple_peak vr_stall_peak vr_stall_end stall_rise isup_before isup_stall isup_after

wrdata waves.txt v(vdd) v(vmean) v(imean)
.endc

.end
