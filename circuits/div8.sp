* div8: TSPC twisted-ring divide-by-8, held at its start state while rst is high

.subckt div8 ck rst d7 q vdd vss

* clock buffer, one nfin=2 pair on the ring node
Nmn_ck1 clockb ck vss vss nmos_lvt nfin=2 l=21n
Nmp_ck1 clockb ck vdd vdd pmos_lvt nfin=2 l=21n
* drives 16 clock gates of the four flops
Nmn_ck2 clock clockb vss vss nmos_lvt nfin=5 l=21n
Nmp_ck2 clock clockb vdd vdd pmos_lvt nfin=5 l=21n

* reset buffer, nfin=2, each stage drives five gates at most
Nmn_rs1 rstb rst vss vss nmos_lvt nfin=2 l=21n
Nmp_rs1 rstb rst vdd vdd pmos_lvt nfin=2 l=21n
Nmn_rs2 rsti rstb vss vss nmos_lvt nfin=2 l=21n
Nmp_rs2 rsti rstb vdd vdd pmos_lvt nfin=2 l=21n

* Every flop inverts (q = not d at the rising clock). Flops 0 and 2 rest at
* q = 0 and flops 1 and 3 at q = 1, which is the all-zero Johnson state.
* Each output stage gets a series device that rst opens, so the force device
* never fights it, and the state is held through any clock edge during reset.
* Flop devices are nfin=2 so the count holds at 7 GHz at ss; the force devices
* only hold a node that is already there and are nfin=1.

* flop 0, d = feed, held at q0 = 0
Nmp_f0a first0_p feed vdd vdd pmos_lvt nfin=2 l=21n
Nmp_f0b first0 clock first0_p vdd pmos_lvt nfin=2 l=21n
Nmn_f0c first0 feed vss vss nmos_lvt nfin=2 l=21n
Nmp_s0a second0 clock vdd vdd pmos_lvt nfin=2 l=21n
Nmn_s0b second0 first0 second0_n vss nmos_lvt nfin=2 l=21n
Nmn_s0c second0_n clock vss vss nmos_lvt nfin=2 l=21n
Nmp_o0r q0_r rsti vdd vdd pmos_lvt nfin=2 l=21n
Nmp_o0a q0 second0 q0_r vdd pmos_lvt nfin=2 l=21n
Nmn_o0b q0 clock q0_n vss nmos_lvt nfin=2 l=21n
Nmn_o0c q0_n second0 vss vss nmos_lvt nfin=2 l=21n
Nmn_o0f q0 rsti vss vss nmos_lvt nfin=1 l=21n

* flop 1, d = q0, held at q1 = 1
Nmp_f1a first1_p q0 vdd vdd pmos_lvt nfin=2 l=21n
Nmp_f1b first1 clock first1_p vdd pmos_lvt nfin=2 l=21n
Nmn_f1c first1 q0 vss vss nmos_lvt nfin=2 l=21n
Nmp_s1a second1 clock vdd vdd pmos_lvt nfin=2 l=21n
Nmn_s1b second1 first1 second1_n vss nmos_lvt nfin=2 l=21n
Nmn_s1c second1_n clock vss vss nmos_lvt nfin=2 l=21n
Nmp_o1a q1 second1 vdd vdd pmos_lvt nfin=2 l=21n
Nmn_o1b q1 clock q1_n vss nmos_lvt nfin=2 l=21n
Nmn_o1c q1_n second1 q1_r vss nmos_lvt nfin=2 l=21n
Nmn_o1r q1_r rstb vss vss nmos_lvt nfin=2 l=21n
Nmp_o1f q1 rstb vdd vdd pmos_lvt nfin=1 l=21n

* flop 2, d = q1, held at q2 = 0
Nmp_f2a first2_p q1 vdd vdd pmos_lvt nfin=2 l=21n
Nmp_f2b first2 clock first2_p vdd pmos_lvt nfin=2 l=21n
Nmn_f2c first2 q1 vss vss nmos_lvt nfin=2 l=21n
Nmp_s2a second2 clock vdd vdd pmos_lvt nfin=2 l=21n
Nmn_s2b second2 first2 second2_n vss nmos_lvt nfin=2 l=21n
Nmn_s2c second2_n clock vss vss nmos_lvt nfin=2 l=21n
Nmp_o2r q2_r rsti vdd vdd pmos_lvt nfin=2 l=21n
Nmp_o2a q2 second2 q2_r vdd pmos_lvt nfin=2 l=21n
Nmn_o2b q2 clock q2_n vss nmos_lvt nfin=2 l=21n
Nmn_o2c q2_n second2 vss vss nmos_lvt nfin=2 l=21n
Nmn_o2f q2 rsti vss vss nmos_lvt nfin=1 l=21n

* flop 3, d = q2, held at q3 = 1
Nmp_f3a first3_p q2 vdd vdd pmos_lvt nfin=2 l=21n
Nmp_f3b first3 clock first3_p vdd pmos_lvt nfin=2 l=21n
Nmn_f3c first3 q2 vss vss nmos_lvt nfin=2 l=21n
Nmp_s3a second3 clock vdd vdd pmos_lvt nfin=2 l=21n
Nmn_s3b second3 first3 second3_n vss nmos_lvt nfin=2 l=21n
Nmn_s3c second3_n clock vss vss nmos_lvt nfin=2 l=21n
Nmp_o3a q3 second3 vdd vdd pmos_lvt nfin=2 l=21n
Nmn_o3b q3 clock q3_n vss nmos_lvt nfin=2 l=21n
Nmn_o3c q3_n second3 q3_r vss nmos_lvt nfin=2 l=21n
Nmn_o3r q3_r rstb vss vss nmos_lvt nfin=2 l=21n
Nmp_o3f q3 rstb vdd vdd pmos_lvt nfin=1 l=21n

* twisted feedback, feed = not (q3 and not (q1 and q2)), forced high in reset
* The extra q1.q2 term steers the eight unused states back into the count,
* which matters in free run, where nothing else resets the counter.
Nmn_m1 mend q1 mend_n vss nmos_lvt nfin=1 l=21n
Nmn_m2 mend_n q2 vss vss nmos_lvt nfin=1 l=21n
Nmp_m1 mend q1 vdd vdd pmos_lvt nfin=1 l=21n
Nmp_m2 mend q2 vdd vdd pmos_lvt nfin=1 l=21n
* three-high stack on the counter's critical loop, hence nfin=3
Nmn_fd1 feed q3 feed_n1 vss nmos_lvt nfin=3 l=21n
Nmn_fd2 feed_n1 mend feed_n2 vss nmos_lvt nfin=3 l=21n
Nmn_fd3 feed_n2 rstb vss vss nmos_lvt nfin=3 l=21n
Nmp_fd1 feed q3 vdd vdd pmos_lvt nfin=1 l=21n
Nmp_fd2 feed mend vdd vdd pmos_lvt nfin=1 l=21n
Nmp_fd3 feed rstb vdd vdd pmos_lvt nfin=1 l=21n

* state 7 decode, d7 = not q2 and not q3, stacked pMOS doubled
Nmn_d7a d7 q2 vss vss nmos_lvt nfin=2 l=21n
Nmn_d7b d7 q3 vss vss nmos_lvt nfin=2 l=21n
Nmp_d7a d7_p q3 vdd vdd pmos_lvt nfin=4 l=21n
Nmp_d7b d7 q2 d7_p vdd pmos_lvt nfin=4 l=21n

* divided clock, high for states 4 to 7
Nmn_q q q3 vss vss nmos_lvt nfin=2 l=21n
Nmp_q q q3 vdd vdd pmos_lvt nfin=2 l=21n

* wire loads
Cw_clockb clockb vss {cwire}
Cw_clock clock vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_rsti rsti vss {cwire}
Cw_first0_p first0_p vss {cwire}
Cw_first0 first0 vss {cwire}
Cw_second0 second0 vss {cwire}
Cw_second0_n second0_n vss {cwire}
Cw_q0_r q0_r vss {cwire}
Cw_q0 q0 vss {cwire}
Cw_q0_n q0_n vss {cwire}
Cw_first1_p first1_p vss {cwire}
Cw_first1 first1 vss {cwire}
Cw_second1 second1 vss {cwire}
Cw_second1_n second1_n vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_q1_n q1_n vss {cwire}
Cw_q1_r q1_r vss {cwire}
Cw_first2_p first2_p vss {cwire}
Cw_first2 first2 vss {cwire}
Cw_second2 second2 vss {cwire}
Cw_second2_n second2_n vss {cwire}
Cw_q2_r q2_r vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_q2_n q2_n vss {cwire}
Cw_first3_p first3_p vss {cwire}
Cw_first3 first3 vss {cwire}
Cw_second3 second3 vss {cwire}
Cw_second3_n second3_n vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_q3_n q3_n vss {cwire}
Cw_q3_r q3_r vss {cwire}
Cw_mend mend vss {cwire}
Cw_mend_n mend_n vss {cwire}
Cw_feed feed vss {cwire}
Cw_feed_n1 feed_n1 vss {cwire}
Cw_feed_n2 feed_n2 vss {cwire}
Cw_d7_p d7_p vss {cwire}

.ends div8
