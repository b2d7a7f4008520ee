* refrx: reference receiver, complementary refp and refn on the ring supply

.subckt refrx ref_in refp refn vring vdd vss

* input inverter, small so the 50 ohm source sees under 0.3 fF
Nmn_in refb ref_in vss vss nmos_lvt nfin=2 l=21n
Nmp_in refb ref_in vdd vdd pmos_lvt nfin=2 l=21n

* true branch, one inverter
Nmn_true true refb vss vss nmos_lvt nfin=2 l=21n
Nmp_true true refb vdd vdd pmos_lvt nfin=2 l=21n

* complement branch
* An always-on pass gate stands in for the inverter of the true branch, so both
* branches see one stage of delay from refb.
Nmn_pass comp vdd refb vss nmos_lvt nfin=2 l=21n
Nmp_pass comp vss refb vdd pmos_lvt nfin=2 l=21n

* inner cross-coupled pair, weak, pulls the true/comp crossing together
Nmn_xt comp true vss vss nmos_lvt nfin=1 l=21n
Nmp_xt comp true vdd vdd pmos_lvt nfin=1 l=21n
Nmn_xc true comp vss vss nmos_lvt nfin=1 l=21n
Nmp_xc true comp vdd vdd pmos_lvt nfin=1 l=21n

* output drivers on vring
* refp and refn swing to vring like fbp and fbn, and are weak so that their
* edges come near the ring's. The nMOS has two fins: with one, refn fell 3.9 ps
* after refp rose, the injected edge started late and the locked cycle after it
* ran 4 to 5 ps long, which set the spur at -30 dBc at tt.
Nmn_drvp refp comp vss vss nmos_lvt nfin=2 l=21n
Nmp_drvp refp comp vring vdd pmos_lvt nfin=2 l=21n
Nmn_drvn refn true vss vss nmos_lvt nfin=2 l=21n
Nmp_drvn refn true vring vdd pmos_lvt nfin=2 l=21n

* output cross-coupled pair, weak, holds refp and refn complementary
Nmn_yp refn refp vss vss nmos_lvt nfin=1 l=21n
Nmp_yp refn refp vring vdd pmos_lvt nfin=1 l=21n
Nmn_yn refp refn vss vss nmos_lvt nfin=1 l=21n
Nmp_yn refp refn vring vdd pmos_lvt nfin=1 l=21n

* dummy load on refn for the pfd, selgen and biasgen inputs on refp
Nmn_dummy dummy refn vss vss nmos_lvt nfin=10 l=21n
Nmp_dummy dummy refn vdd vdd pmos_lvt nfin=9 l=21n

* wire loads
Cw_refb refb vss {cwire}
Cw_true true vss {cwire}
Cw_comp comp vss {cwire}
Cw_dummy dummy vss {cwire}

.ends refrx
