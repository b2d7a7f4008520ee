* bandhold: band code latches that pass while the output gate is closed

.subckt bandhold c0 c1 f0 f1 f2 en c0_ring c1_ring f0_ring f1_ring f2_ring vdd vss

* enable buffers
* en is outbuf's retimed gate, high while clk_out runs. The first inverter is
* nfin=1 so that the gate's own enable sees two more fins on its 14. A code
* then reaches the ring two inverters after the gate has closed, never before.
Nmn_enb enb en vss vss nmos_lvt nfin=1 l=21n
Nmp_enb enb en vdd vdd pmos_lvt nfin=1 l=21n
Nmn_enl enl enb vss vss nmos_lvt nfin=2 l=21n
Nmp_enl enl enb vdd vdd pmos_lvt nfin=2 l=21n

* c0 latch, transparent while en is low
* Latch devices are minimum size, as the codes are static whenever the latch
* changes state.
Nmn_c0_in c0_pass enb c0 vss nmos_lvt nfin=1 l=21n
Nmp_c0_in c0_pass enl c0 vdd pmos_lvt nfin=1 l=21n
Nmn_c0_b c0_b c0_pass vss vss nmos_lvt nfin=1 l=21n
Nmp_c0_b c0_b c0_pass vdd vdd pmos_lvt nfin=1 l=21n
Nmn_c0_f c0_keep c0_b vss vss nmos_lvt nfin=1 l=21n
Nmp_c0_f c0_keep c0_b vdd vdd pmos_lvt nfin=1 l=21n
Nmn_c0_fb c0_pass enl c0_keep vss nmos_lvt nfin=1 l=21n
Nmp_c0_fb c0_pass enb c0_keep vdd pmos_lvt nfin=1 l=21n

* c1 latch, transparent while en is low
Nmn_c1_in c1_pass enb c1 vss nmos_lvt nfin=1 l=21n
Nmp_c1_in c1_pass enl c1 vdd pmos_lvt nfin=1 l=21n
Nmn_c1_b c1_b c1_pass vss vss nmos_lvt nfin=1 l=21n
Nmp_c1_b c1_b c1_pass vdd vdd pmos_lvt nfin=1 l=21n
Nmn_c1_f c1_keep c1_b vss vss nmos_lvt nfin=1 l=21n
Nmp_c1_f c1_keep c1_b vdd vdd pmos_lvt nfin=1 l=21n
Nmn_c1_fb c1_pass enl c1_keep vss nmos_lvt nfin=1 l=21n
Nmp_c1_fb c1_pass enb c1_keep vdd pmos_lvt nfin=1 l=21n

* f0 latch, transparent while en is low
Nmn_f0_in f0_pass enb f0 vss nmos_lvt nfin=1 l=21n
Nmp_f0_in f0_pass enl f0 vdd pmos_lvt nfin=1 l=21n
Nmn_f0_b f0_b f0_pass vss vss nmos_lvt nfin=1 l=21n
Nmp_f0_b f0_b f0_pass vdd vdd pmos_lvt nfin=1 l=21n
Nmn_f0_f f0_keep f0_b vss vss nmos_lvt nfin=1 l=21n
Nmp_f0_f f0_keep f0_b vdd vdd pmos_lvt nfin=1 l=21n
Nmn_f0_fb f0_pass enl f0_keep vss nmos_lvt nfin=1 l=21n
Nmp_f0_fb f0_pass enb f0_keep vdd pmos_lvt nfin=1 l=21n

* f1 latch, transparent while en is low
Nmn_f1_in f1_pass enb f1 vss nmos_lvt nfin=1 l=21n
Nmp_f1_in f1_pass enl f1 vdd pmos_lvt nfin=1 l=21n
Nmn_f1_b f1_b f1_pass vss vss nmos_lvt nfin=1 l=21n
Nmp_f1_b f1_b f1_pass vdd vdd pmos_lvt nfin=1 l=21n
Nmn_f1_f f1_keep f1_b vss vss nmos_lvt nfin=1 l=21n
Nmp_f1_f f1_keep f1_b vdd vdd pmos_lvt nfin=1 l=21n
Nmn_f1_fb f1_pass enl f1_keep vss nmos_lvt nfin=1 l=21n
Nmp_f1_fb f1_pass enb f1_keep vdd pmos_lvt nfin=1 l=21n

* f2 latch, transparent while en is low
Nmn_f2_in f2_pass enb f2 vss nmos_lvt nfin=1 l=21n
Nmp_f2_in f2_pass enl f2 vdd pmos_lvt nfin=1 l=21n
Nmn_f2_b f2_b f2_pass vss vss nmos_lvt nfin=1 l=21n
Nmp_f2_b f2_b f2_pass vdd vdd pmos_lvt nfin=1 l=21n
Nmn_f2_f f2_keep f2_b vss vss nmos_lvt nfin=1 l=21n
Nmp_f2_f f2_keep f2_b vdd vdd pmos_lvt nfin=1 l=21n
Nmn_f2_fb f2_pass enl f2_keep vss nmos_lvt nfin=1 l=21n
Nmp_f2_fb f2_pass enb f2_keep vdd pmos_lvt nfin=1 l=21n

* ring drivers
* The coarse lines carry only gates and the decode's pass gates, so nfin=2
* will do. The fine lines are the source and drain of the switched varactor
* segments and take their channel charge every ring cycle. The ring benches
* measured the bands with each code behind 1 kohm, and nfin=1 is 5.4 kohm
* (nMOS) and 7.3 kohm (pMOS) at tt, so the fine drivers get 6 and 8 fins.
Nmn_c0_ring c0_ring c0_b vss vss nmos_lvt nfin=2 l=21n
Nmp_c0_ring c0_ring c0_b vdd vdd pmos_lvt nfin=2 l=21n
Nmn_c1_ring c1_ring c1_b vss vss nmos_lvt nfin=2 l=21n
Nmp_c1_ring c1_ring c1_b vdd vdd pmos_lvt nfin=2 l=21n
Nmn_f0_ring f0_ring f0_b vss vss nmos_lvt nfin=6 l=21n
Nmp_f0_ring f0_ring f0_b vdd vdd pmos_lvt nfin=8 l=21n
Nmn_f1_ring f1_ring f1_b vss vss nmos_lvt nfin=6 l=21n
Nmp_f1_ring f1_ring f1_b vdd vdd pmos_lvt nfin=8 l=21n
Nmn_f2_ring f2_ring f2_b vss vss nmos_lvt nfin=6 l=21n
Nmp_f2_ring f2_ring f2_b vdd vdd pmos_lvt nfin=8 l=21n

* wire loads
Cw_enb enb vss {cwire}
Cw_enl enl vss {cwire}
Cw_c0_pass c0_pass vss {cwire}
Cw_c0_b c0_b vss {cwire}
Cw_c0_keep c0_keep vss {cwire}
Cw_c1_pass c1_pass vss {cwire}
Cw_c1_b c1_b vss {cwire}
Cw_c1_keep c1_keep vss {cwire}
Cw_f0_pass f0_pass vss {cwire}
Cw_f0_b f0_b vss {cwire}
Cw_f0_keep f0_keep vss {cwire}
Cw_f1_pass f1_pass vss {cwire}
Cw_f1_b f1_b vss {cwire}
Cw_f1_keep f1_keep vss {cwire}
Cw_f2_pass f2_pass vss {cwire}
Cw_f2_b f2_b vss {cwire}
Cw_f2_keep f2_keep vss {cwire}

.ends bandhold
