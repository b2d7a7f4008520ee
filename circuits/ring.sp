* Four-stage ring with its eight loads
.subckt ring refp refn sel selb vctrl c0 c1 f0 f1 f2 fbp fbn vring vdd vss

* stages
* The mux outputs cross into the first delay stage, which makes the loop inverting.
Xmux fbp fbn refp refn sel selb stage1p stage1n c0 c1 vring vdd vss mux_stage
Xdelay1 stage1n stage1p stage2p stage2n c0 c1 vdd vss vdd vss vring vdd vss delay_stage
Xdelay2 stage2p stage2n stage3p stage3n c0 c1 enp enpb enn ennb vring vdd vss delay_stage
Xdelay3 stage3p stage3n fbp fbn c0 c1 vdd vss vdd vss vring vdd vss delay_stage

* start-up from equal outputs
Xstart stage1p stage1n stage2p stage2n enp enpb enn ennb vring vdd vss ringstart

* loads
Xload1p stage1p vctrl f0 f1 f2 vdd vss varload
Xload1n stage1n vctrl f0 f1 f2 vdd vss varload
Xload2p stage2p vctrl f0 f1 f2 vdd vss varload
Xload2n stage2n vctrl f0 f1 f2 vdd vss varload
Xload3p stage3p vctrl f0 f1 f2 vdd vss varload
Xload3n stage3n vctrl f0 f1 f2 vdd vss varload
Xload4p fbp vctrl f0 f1 f2 vdd vss varload
Xload4n fbn vctrl f0 f1 f2 vdd vss varload

* wire load
Cw_stage1p stage1p vss {cwire}
Cw_stage1n stage1n vss {cwire}
Cw_stage2p stage2p vss {cwire}
Cw_stage2n stage2n vss {cwire}
Cw_stage3p stage3p vss {cwire}
Cw_stage3n stage3n vss {cwire}
Cw_enp enp vss {cwire}
Cw_enpb enpb vss {cwire}
Cw_enn enn vss {cwire}
Cw_ennb ennb vss {cwire}
.ends ring
