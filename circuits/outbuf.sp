* outbuf: ring tap to single-ended clk_out with a glitch-free output enable

.subckt outbuf inp inn oe clk_out en vdd vss

* input inverters, one nfin=2 pair on each ring node
* The ring swings only to vring, so these inverters switch late on a rising
* input. The cross-coupled pair below moves the crossing back to inp = inn.
Nmn_ina inb inp vss vss nmos_lvt nfin=2 l=21n
Nmp_ina inb inp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_inb ina inn vss vss nmos_lvt nfin=2 l=21n
Nmp_inb ina inn vdd vdd pmos_lvt nfin=2 l=21n

* first cross-coupled pair, as strong as the input inverters
Nmn_xa ina inb vss vss nmos_lvt nfin=2 l=21n
Nmp_xa ina inb vdd vdd pmos_lvt nfin=2 l=21n
Nmn_xb inb ina vss vss nmos_lvt nfin=2 l=21n
Nmp_xb inb ina vdd vdd pmos_lvt nfin=2 l=21n

* clock inverters, fan out to the gate and the retiming flop
Nmn_ckp ckp inb vss vss nmos_lvt nfin=3 l=21n
Nmp_ckp ckp inb vdd vdd pmos_lvt nfin=3 l=21n
Nmn_ckn ckn ina vss vss nmos_lvt nfin=3 l=21n
Nmp_ckn ckn ina vdd vdd pmos_lvt nfin=3 l=21n

* second cross-coupled pair, keeps ckp and ckn complementary
Nmn_yp ckn ckp vss vss nmos_lvt nfin=2 l=21n
Nmp_yp ckn ckp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_yn ckp ckn vss vss nmos_lvt nfin=2 l=21n
Nmp_yn ckp ckn vdd vdd pmos_lvt nfin=2 l=21n

* oe input buffer
* Every device from here to the enable is minimum size, since the enable has
* half a ring period to settle.
Nmn_oe oeb oe vss vss nmos_lvt nfin=1 l=21n
Nmp_oe oeb oe vdd vdd pmos_lvt nfin=1 l=21n

* synchronizer flop, master, samples on rising ckp
Nmn_t1 master ckn oeb vss nmos_lvt nfin=1 l=21n
Nmp_t1 master ckp oeb vdd pmos_lvt nfin=1 l=21n
Nmn_m masterb master vss vss nmos_lvt nfin=1 l=21n
Nmp_m masterb master vdd vdd pmos_lvt nfin=1 l=21n
Nmn_mf masterf masterb vss vss nmos_lvt nfin=1 l=21n
Nmp_mf masterf masterb vdd vdd pmos_lvt nfin=1 l=21n
Nmn_t2 master ckp masterf vss nmos_lvt nfin=1 l=21n
Nmp_t2 master ckn masterf vdd pmos_lvt nfin=1 l=21n

* synchronizer flop, slave
Nmn_t3 slave ckp masterb vss nmos_lvt nfin=1 l=21n
Nmp_t3 slave ckn masterb vdd pmos_lvt nfin=1 l=21n
Nmn_s slaveb slave vss vss nmos_lvt nfin=1 l=21n
Nmp_s slaveb slave vdd vdd pmos_lvt nfin=1 l=21n
Nmn_sf slavef slaveb vss vss nmos_lvt nfin=1 l=21n
Nmp_sf slavef slaveb vdd vdd pmos_lvt nfin=1 l=21n
Nmn_t4 slave ckn slavef vss nmos_lvt nfin=1 l=21n
Nmp_t4 slave ckp slavef vdd pmos_lvt nfin=1 l=21n

* gate latch, transparent while ckp is low
* The flop gives an asynchronous oe the high half period to settle, and the
* latch passes the result on only while ckp is low, so the gate never moves
* while a pulse is out. The latch reads slaveb, one inverter behind the slave,
* so it has closed before a new sample arrives.
Nmn_t5 hold ckn slaveb vss nmos_lvt nfin=1 l=21n
Nmp_t5 hold ckp slaveb vdd pmos_lvt nfin=1 l=21n
Nmn_h holdb hold vss vss nmos_lvt nfin=1 l=21n
Nmp_h holdb hold vdd vdd pmos_lvt nfin=1 l=21n
Nmn_hf holdf holdb vss vss nmos_lvt nfin=1 l=21n
Nmp_hf holdf holdb vdd vdd pmos_lvt nfin=1 l=21n
Nmn_t6 hold ckp holdf vss nmos_lvt nfin=1 l=21n
Nmp_t6 hold ckn holdf vdd pmos_lvt nfin=1 l=21n

* enable delay
* The latch opens on the same falling edge that the gate sees, so two more
* inverters hold back the enable until ckp is well low at the gate. en is
* also a port, so that bandhold keeps the band codes while the gate is open.
Nmn_d1 enb holdb vss vss nmos_lvt nfin=1 l=21n
Nmp_d1 enb holdb vdd vdd pmos_lvt nfin=1 l=21n
Nmn_d2 en enb vss vss nmos_lvt nfin=1 l=21n
Nmp_d2 en enb vdd vdd pmos_lvt nfin=1 l=21n

* output gate, clock on the top nMOS, stack sized for equal edges
Nmn_g1 gate ckp gmid vss nmos_lvt nfin=4 l=21n
Nmn_g2 gmid en vss vss nmos_lvt nfin=4 l=21n
Nmp_g1 gate ckp vdd vdd pmos_lvt nfin=3 l=21n
Nmp_g2 gate en vdd vdd pmos_lvt nfin=3 l=21n

* dummy gate on ckn, matches the clock load of the output gate
Nmn_u1 dummy ckn umid vss nmos_lvt nfin=4 l=21n
Nmn_u2 umid en vss vss nmos_lvt nfin=4 l=21n
Nmp_u1 dummy ckn vdd vdd pmos_lvt nfin=3 l=21n
Nmp_u2 dummy en vdd vdd pmos_lvt nfin=3 l=21n

* output driver, 10 fF load, pMOS widened for equal rise and fall
Nmn_drv clk_out gate vss vss nmos_lvt nfin=8 l=21n
Nmp_drv clk_out gate vdd vdd pmos_lvt nfin=10 l=21n

* wire loads
Cw_ina ina vss {cwire}
Cw_inb inb vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_oeb oeb vss {cwire}
Cw_master master vss {cwire}
Cw_masterb masterb vss {cwire}
Cw_masterf masterf vss {cwire}
Cw_slave slave vss {cwire}
Cw_slaveb slaveb vss {cwire}
Cw_slavef slavef vss {cwire}
Cw_hold hold vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_holdf holdf vss {cwire}
Cw_enb enb vss {cwire}
Cw_en en vss {cwire}
Cw_gate gate vss {cwire}
Cw_gmid gmid vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_umid umid vss {cwire}

.ends outbuf
