* behavioural charge pump

.subckt cpump up upb dn dnb iref en preset fast vcp vctrl vc_lo vc_hi vdd vss
+ params: icp=100u vlo=0.17 vhi=0.53 fast_position=0.25
.model preset_switch sw(vt={vdd/2} vh=0 ron=200 roff=1e12)

* switched currents
* The output current fades within 20 mV of either rail so that a pump left on
* cannot drive vcp outside the supply.
Bpump vss vcp I = {icp} * (v(en) > {vdd/2} && v(preset) < {vdd/2} ? 1 : 0)
+ * ( v(up)/{vdd} * max(0, min(1, ({vdd}-v(vcp))/20m)) - v(dn)/{vdd} * max(0, min(1, v(vcp)/20m)) )

* preset to the middle of the window, or to the fast tap
Btarget target vss V = v(fast) > {vdd/2} ? {vlo+fast_position*(vhi-vlo)} : {(vlo+vhi)/2}
Spreset_cp vcp target preset vss preset_switch
Spreset_ctrl vctrl target preset vss preset_switch

* window comparator
Blow vc_lo vss V = {vdd}*0.5*(1+tanh(({vlo}-v(vctrl))/5m))
Bhigh vc_hi vss V = {vdd}*0.5*(1+tanh((v(vctrl)-{vhi})/5m))

* mirror input stand-in
Rref iref vdd 5k
.ends cpump
