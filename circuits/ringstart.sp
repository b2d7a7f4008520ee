* Ring start-up: releases one output of the middle stage while the ring sits with equal outputs
.subckt ringstart s1p s1n s2p s2n enp enpb enn ennb vring vdd vss

* Every stage inverts, so the ring's common mode is a loop of four inversions
* that can hold still with each stage's two outputs equal. This cell sees that
* state on the first two stages and turns off the drive of stage3p, whose
* output latch then sets it opposite to stage3n. That leaves one wavefront in
* the ring, and the ring starts.

* running, pulled up while either pair is apart
* stage2 inverts stage1, so s1n and s2p are both low only while s1p is high
* and s1n low, and likewise the other pair. One fin each keeps the load on
* the ring nodes small, and the stacks are mirrored so that p and n see the
* same devices.
Nup_a1 running s1n up_a vdd pmos_lvt nfin=1 l=21n
Nup_a2 up_a s2p vring vdd pmos_lvt nfin=1 l=21n
Nup_b1 running s1p up_b vdd pmos_lvt nfin=1 l=21n
Nup_b2 up_b s2n vring vdd pmos_lvt nfin=1 l=21n

* running, pulled down while a pair is equal and high
* In either equal state one of the two stages has both outputs high. The long
* shared foot holds the pull-down under the pull-up (8 against 10 uA at tt with
* running at mid-rail), and the outputs overlap only briefly at each crossing,
* so a running ring dents running by about 50 mV.
Ndn_a1 running s1p dn_a vss nmos_lvt nfin=1 l=21n
Ndn_a2 dn_a s1n foot vss nmos_lvt nfin=1 l=21n
Ndn_b1 running s2n dn_b vss nmos_lvt nfin=1 l=21n
Ndn_b2 dn_b s2p foot vss nmos_lvt nfin=1 l=21n
Nfoot foot vring vss vss nmos_lvt nfin=1 l=84n
Ncap vss running vss vss nmos_lvt nfin=4 l=84n

* stage3p drive enable
* The first inverter runs from vring, the level of running. The second
* drives the 16-fin pass gates to vdd, as the rail did before.
Nenpb_n enpb running vss vss nmos_lvt nfin=2 l=21n
Nenpb_p enpb running vring vdd pmos_lvt nfin=2 l=21n
Nenp_n enp enpb vss vss nmos_lvt nfin=4 l=21n
Nenp_p enp enpb vdd vdd pmos_lvt nfin=4 l=21n

* stage3n drive enable, always on
* The same two inverters, so that both outputs' pass gates see the same
* driver and the stage stays symmetric.
Nennb_n ennb vring vss vss nmos_lvt nfin=2 l=21n
Nennb_p ennb vring vring vdd pmos_lvt nfin=2 l=21n
Nenn_n enn ennb vss vss nmos_lvt nfin=4 l=21n
Nenn_p enn ennb vdd vdd pmos_lvt nfin=4 l=21n

* wire load
Cw_running running vss {cwire}
Cw_up_a up_a vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_dn_a dn_a vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_foot foot vss {cwire}
.ends ringstart
