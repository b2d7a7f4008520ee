* selgen: select window around the ring's eighth rising edge

.subckt selgen fbp fbn refp d7 inj_en itimer sel selb win timeout vdd vss

* ring inputs, one nfin=2 pair on each of fbp and fbn
Nmn_fl fblow fbp vss vss nmos_lvt nfin=2 l=21n
Nmp_fl fblow fbp vdd vdd pmos_lvt nfin=2 l=21n
Nmn_fh fbhigh fbn vss vss nmos_lvt nfin=2 l=21n
Nmp_fh fbhigh fbn vdd vdd pmos_lvt nfin=2 l=21n

* reference input, nfin=1 as refp also drives the multiplexer
Nmn_rl reflow refp vss vss nmos_lvt nfin=1 l=21n
Nmp_rl reflow refp vdd vdd pmos_lvt nfin=1 l=21n

* clock for the enable retiming, nfin=3 into eight clock gates
Nmn_ck1 clockb fbhigh vss vss nmos_lvt nfin=1 l=21n
Nmp_ck1 clockb fbhigh vdd vdd pmos_lvt nfin=1 l=21n
Nmn_ck2 clock clockb vss vss nmos_lvt nfin=3 l=21n
Nmp_ck2 clock clockb vdd vdd pmos_lvt nfin=3 l=21n

* enable retiming, two TSPC flops on the ring's rising edge
* inj_en comes from the reference domain. Retimed to fb rising, it changes
* only while fb is high, when the set term below is closed, so it can never
* open a partial window. The flops run at nfin=1, as the enable is static.
Nmp_a1 enfirst1_p inj_en vdd vdd pmos_lvt nfin=1 l=21n
Nmp_a2 enfirst1 clock enfirst1_p vdd pmos_lvt nfin=1 l=21n
Nmn_a3 enfirst1 inj_en vss vss nmos_lvt nfin=1 l=21n
Nmp_a4 ensecond1 clock vdd vdd pmos_lvt nfin=1 l=21n
Nmn_a5 ensecond1 enfirst1 ensecond1_n vss nmos_lvt nfin=1 l=21n
Nmn_a6 ensecond1_n clock vss vss nmos_lvt nfin=1 l=21n
Nmp_a7 enhalf ensecond1 vdd vdd pmos_lvt nfin=1 l=21n
Nmn_a8 enhalf clock enhalf_n vss nmos_lvt nfin=1 l=21n
Nmn_a9 enhalf_n ensecond1 vss vss nmos_lvt nfin=1 l=21n

Nmp_b1 enfirst2_p enhalf vdd vdd pmos_lvt nfin=1 l=21n
Nmp_b2 enfirst2 clock enfirst2_p vdd pmos_lvt nfin=1 l=21n
Nmn_b3 enfirst2 enhalf vss vss nmos_lvt nfin=1 l=21n
Nmp_b4 ensecond2 clock vdd vdd pmos_lvt nfin=1 l=21n
Nmn_b5 ensecond2 enfirst2 ensecond2_n vss nmos_lvt nfin=1 l=21n
Nmn_b6 ensecond2_n clock vss vss nmos_lvt nfin=1 l=21n
Nmp_b7 enable ensecond2 vdd vdd pmos_lvt nfin=1 l=21n
Nmn_b8 enable clock enable_n vss nmos_lvt nfin=1 l=21n
Nmn_b9 enable_n ensecond2 vss vss nmos_lvt nfin=1 l=21n

* first-window qualifier, sampled on the ring's rising edge
* first = armed and not started and ref low, taken at fb rising, so the first
* window can open only on an fb falling edge and never part-way through a
* low phase when the reference falls. It changes once a capture, so the gate
* and the flop are nfin=1.
Nmn_fd1 first_d armed fd_n1 vss nmos_lvt nfin=1 l=21n
Nmn_fd2 fd_n1 startedb fd_n2 vss nmos_lvt nfin=1 l=21n
Nmn_fd3 fd_n2 reflow vss vss nmos_lvt nfin=1 l=21n
Nmp_fd1 first_d armed vdd vdd pmos_lvt nfin=1 l=21n
Nmp_fd2 first_d startedb vdd vdd pmos_lvt nfin=1 l=21n
Nmp_fd3 first_d reflow vdd vdd pmos_lvt nfin=1 l=21n

Nmp_c1 sample1_p first_d vdd vdd pmos_lvt nfin=1 l=21n
Nmp_c2 sample1 clock sample1_p vdd pmos_lvt nfin=1 l=21n
Nmn_c3 sample1 first_d vss vss nmos_lvt nfin=1 l=21n
Nmp_c4 sample2 clock vdd vdd pmos_lvt nfin=1 l=21n
Nmn_c5 sample2 sample1 sample2_n vss nmos_lvt nfin=1 l=21n
Nmn_c6 sample2_n clock vss vss nmos_lvt nfin=1 l=21n
Nmp_c7 first sample2 vdd vdd pmos_lvt nfin=1 l=21n
Nmn_c8 first clock first_n vss nmos_lvt nfin=1 l=21n
Nmn_c9 first_n sample2 vss vss nmos_lvt nfin=1 l=21n

* armed, set by enable with the reference high, cleared while enable is low, nfin=1 as it is static
Nmn_rh refhigh reflow vss vss nmos_lvt nfin=1 l=21n
Nmp_rh refhigh reflow vdd vdd pmos_lvt nfin=1 l=21n
Nmn_ar1 armedb enable armed_n vss nmos_lvt nfin=1 l=21n
Nmn_ar2 armed_n refhigh vss vss nmos_lvt nfin=1 l=21n
Nmn_ar3 armed_n armed vss vss nmos_lvt nfin=1 l=21n
Nmp_ar1 armedb enable vdd vdd pmos_lvt nfin=1 l=21n
Nmp_ar2 armedb refhigh armed_p vdd pmos_lvt nfin=1 l=21n
Nmp_ar3 armed_p armed vdd vdd pmos_lvt nfin=1 l=21n
Nmn_ar4 armed armedb vss vss nmos_lvt nfin=1 l=21n
Nmp_ar4 armed armedb vdd vdd pmos_lvt nfin=1 l=21n

* started, set by the first window, cleared with armed, nfin=1 as it is static
Nmn_st1 startedb armed started_n vss nmos_lvt nfin=1 l=21n
Nmn_st2 started_n latch vss vss nmos_lvt nfin=1 l=21n
Nmn_st3 started_n started vss vss nmos_lvt nfin=1 l=21n
Nmp_st1 startedb armed vdd vdd pmos_lvt nfin=1 l=21n
Nmp_st2 startedb latch started_p vdd pmos_lvt nfin=1 l=21n
Nmp_st3 started_p started vdd vdd pmos_lvt nfin=1 l=21n
Nmn_st4 started startedb vss vss nmos_lvt nfin=1 l=21n
Nmp_st4 started startedb vdd vdd pmos_lvt nfin=1 l=21n

* set term, setb = not (not ref and not fb and (first or started and d7))
* fblow sits next to the output, as it is the late input. The four-high
* d7 stack is nfin=4 to keep the set delay near that of a NAND2. The first
* branch has half a ring period to spare and is nfin=2.
Nmn_s1 setb fblow set_n1 vss nmos_lvt nfin=4 l=21n
Nmn_s2 set_n1 reflow set_n2 vss nmos_lvt nfin=4 l=21n
Nmn_s3 set_n2 first vss vss nmos_lvt nfin=2 l=21n
Nmn_s4 set_n2 started set_n3 vss nmos_lvt nfin=4 l=21n
Nmn_s5 set_n3 d7 vss vss nmos_lvt nfin=4 l=21n
Nmp_s1 setb fblow vdd vdd pmos_lvt nfin=1 l=21n
Nmp_s2 setb reflow vdd vdd pmos_lvt nfin=1 l=21n
Nmp_s3 setb first set_p vdd pmos_lvt nfin=1 l=21n
Nmp_s4 set_p started vdd vdd pmos_lvt nfin=1 l=21n
Nmp_s5 set_p d7 vdd vdd pmos_lvt nfin=1 l=21n

* reset term, resetb = not (fb and ref or limit)
Nmn_r1 resetb fbhigh reset_n vss nmos_lvt nfin=3 l=21n
Nmn_r2 reset_n refp vss vss nmos_lvt nfin=3 l=21n
Nmn_r3 resetb limit vss vss nmos_lvt nfin=2 l=21n
Nmp_r1 reset_p fbhigh vdd vdd pmos_lvt nfin=2 l=21n
Nmp_r2 reset_p refp vdd vdd pmos_lvt nfin=2 l=21n
Nmp_r3 resetb limit reset_p vdd pmos_lvt nfin=2 l=21n

* select latch, cross-coupled NAND pair, nfin=3 stacks as latch drives five gates
Nmn_l1 latch setb latch_n vss nmos_lvt nfin=3 l=21n
Nmn_l2 latch_n latchb vss vss nmos_lvt nfin=3 l=21n
Nmp_l1 latch setb vdd vdd pmos_lvt nfin=2 l=21n
Nmp_l2 latch latchb vdd vdd pmos_lvt nfin=2 l=21n
Nmn_l3 latchb resetb latchb_n vss nmos_lvt nfin=3 l=21n
Nmn_l4 latchb_n latch vss vss nmos_lvt nfin=3 l=21n
Nmp_l3 latchb resetb vdd vdd pmos_lvt nfin=2 l=21n
Nmp_l4 latchb latch vdd vdd pmos_lvt nfin=2 l=21n

* select time-out, an RC timer charged while the latch is set
* It runs from sel rising whatever fb does, so a hold with fb low also ends.
* It must outlast the longest first window, half a reference period at
* 312.5 MHz, at ff. A later window waits only until the reference edge, so
* the long time-out costs nothing in lock. 110 kohm and 40 fF give about
* 2.1 ns at ff, 3.3 ns at tt and 4.9 ns at ss. The charging switch is small
* against the resistor, and the nfin=2 discharge device empties the timer
* well inside the seven ring periods before the next window.
Nmp_tc timer_top winpre vdd vdd pmos_lvt nfin=1 l=21n
Rtimer timer_top timer {110k*rscale}
Ctimer timer vss {40f*cscale}
Nmn_td timer winpre vss vss nmos_lvt nfin=2 l=21n
Nmn_t1 timeoutb timer vss vss nmos_lvt nfin=1 l=21n
Nmp_t1 timeoutb timer vdd vdd pmos_lvt nfin=1 l=21n
Nmn_t2 limit timeoutb vss vss nmos_lvt nfin=1 l=21n
Nmp_t2 limit timeoutb vdd vdd pmos_lvt nfin=1 l=21n

* comparison limit, a current timer on biasgen's untrimmed timer unit
* A window still open 0.4 of a reference period after sel rose has lost its
* reference pulse, as no capture or lock error comes near that. The timer
* raises timeout then, which resets the detector and makes the pump throw the
* comparison away, while the ring still waits for the reference up to the
* select time-out. Its current comes from the switched capacitor bias, which
* makes it proportional to cscale and fref, so it runs for about the same
* share of the reference period at every corner and frequency. The unit is
* not trimmed, so icp_trim leaves the limit alone. The copy runs all the time
* and goes to ground while the window is shut, so its drain hardly moves as
* the window opens.
* diode and copy at nfin=4, l=84n, the fin density of cpump's diode
Nmp_timer_diode itimer itimer vdd vdd pmos_lvt nfin=4 l=84n
Nmp_vs_copy void_source itimer vdd vdd pmos_lvt nfin=4 l=84n
Nmp_vs_on void_timer winpre void_source vdd pmos_lvt nfin=1 l=21n
Nmn_vs_off void_source winpre vss vss nmos_lvt nfin=1 l=21n
* 10 fF trips the inverter near 0.4 of the reference period
Cvoid void_timer vss {10f*cscale}
Nmn_vs_clear void_timer winpre vss vss nmos_lvt nfin=2 l=21n
Nmn_v1 voidb void_timer vss vss nmos_lvt nfin=1 l=21n
Nmp_v1 voidb void_timer vdd vdd pmos_lvt nfin=1 l=21n

* timeout = comparison limit or select time-out, drives the detector's reset and the pump
* The select time-out is in it for a stopped reference, when iref runs down.
Nmn_to1 timeout voidb to_mid vss nmos_lvt nfin=4 l=21n
Nmn_to2 to_mid timeoutb vss vss nmos_lvt nfin=4 l=21n
Nmp_to1 timeout voidb vdd vdd pmos_lvt nfin=2 l=21n
Nmp_to2 timeout timeoutb vdd vdd pmos_lvt nfin=2 l=21n

* select drivers, both from the latch node
* sel and selb each drive 64 fins of select gates in the multiplexer, and sel
* also drives div8's 4-fin reset input and biasgen's 2-fin stall input.
* sel goes through two inverters and selb through three, sized so that the two
* cross within 0.5 ps at both ends of the window. Taken from latch and latchb,
* the node that the set or reset reached first led by a NAND delay, so all four
* select nMOS of the multiplexer were on together and the high output shared
* charge with an idle node at 0 V, which stretched the ring's cycle.
Nmn_o1 selpre latch vss vss nmos_lvt nfin=4 l=21n
Nmp_o1 selpre latch vdd vdd pmos_lvt nfin=4 l=21n
Nmn_o2 sel selpre vss vss nmos_lvt nfin=20 l=21n
Nmp_o2 sel selpre vdd vdd pmos_lvt nfin=20 l=21n
Nmn_o5 selbhead latch vss vss nmos_lvt nfin=4 l=21n
Nmp_o5 selbhead latch vdd vdd pmos_lvt nfin=4 l=21n
Nmn_o3 selbpre selbhead vss vss nmos_lvt nfin=10 l=21n
Nmp_o3 selbpre selbhead vdd vdd pmos_lvt nfin=10 l=21n
Nmn_o4 selb selbpre vss vss nmos_lvt nfin=20 l=21n
Nmp_o4 selb selbpre vdd vdd pmos_lvt nfin=20 l=21n

* detector window, a copy of sel with its own smaller driver, winpre also switching the timer
Nmn_w1 winpre latch vss vss nmos_lvt nfin=2 l=21n
Nmp_w1 winpre latch vdd vdd pmos_lvt nfin=2 l=21n
Nmn_w2 win winpre vss vss nmos_lvt nfin=3 l=21n
Nmp_w2 win winpre vdd vdd pmos_lvt nfin=3 l=21n

* wire loads
Cw_fblow fblow vss {cwire}
Cw_fbhigh fbhigh vss {cwire}
Cw_reflow reflow vss {cwire}
Cw_clockb clockb vss {cwire}
Cw_clock clock vss {cwire}
Cw_enfirst1_p enfirst1_p vss {cwire}
Cw_enfirst1 enfirst1 vss {cwire}
Cw_ensecond1 ensecond1 vss {cwire}
Cw_ensecond1_n ensecond1_n vss {cwire}
Cw_enhalf enhalf vss {cwire}
Cw_enhalf_n enhalf_n vss {cwire}
Cw_enfirst2_p enfirst2_p vss {cwire}
Cw_enfirst2 enfirst2 vss {cwire}
Cw_ensecond2 ensecond2 vss {cwire}
Cw_ensecond2_n ensecond2_n vss {cwire}
Cw_enable enable vss {cwire}
Cw_enable_n enable_n vss {cwire}
Cw_first_d first_d vss {cwire}
Cw_armed armed vss {cwire}
Cw_fd_n1 fd_n1 vss {cwire}
Cw_startedb startedb vss {cwire}
Cw_fd_n2 fd_n2 vss {cwire}
Cw_sample1_p sample1_p vss {cwire}
Cw_sample1 sample1 vss {cwire}
Cw_sample2 sample2 vss {cwire}
Cw_sample2_n sample2_n vss {cwire}
Cw_first first vss {cwire}
Cw_first_n first_n vss {cwire}
Cw_refhigh refhigh vss {cwire}
Cw_armedb armedb vss {cwire}
Cw_armed_n armed_n vss {cwire}
Cw_armed_p armed_p vss {cwire}
Cw_started_n started_n vss {cwire}
Cw_latch latch vss {cwire}
Cw_started started vss {cwire}
Cw_started_p started_p vss {cwire}
Cw_setb setb vss {cwire}
Cw_set_n1 set_n1 vss {cwire}
Cw_set_n2 set_n2 vss {cwire}
Cw_set_n3 set_n3 vss {cwire}
Cw_set_p set_p vss {cwire}
Cw_resetb resetb vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_reset_p reset_p vss {cwire}
Cw_latch_n latch_n vss {cwire}
Cw_latchb latchb vss {cwire}
Cw_latchb_n latchb_n vss {cwire}
Cw_timer_top timer_top vss {cwire}
Cw_winpre winpre vss {cwire}
Cw_timer timer vss {cwire}
Cw_timeoutb timeoutb vss {cwire}
Cw_limit limit vss {cwire}
Cw_void_source void_source vss {cwire}
Cw_void_timer void_timer vss {cwire}
Cw_voidb voidb vss {cwire}
Cw_to_mid to_mid vss {cwire}
Cw_selpre selpre vss {cwire}
Cw_selbpre selbpre vss {cwire}
Cw_selbhead selbhead vss {cwire}

.ends selgen
