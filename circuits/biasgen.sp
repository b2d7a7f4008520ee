* biasgen: ring supply regulator and reference-clocked pump bias

.subckt biasgen ref sel fbp icp_trim0 icp_trim1 iref itimer vring vdd vss

* self-biased current reference
* Weak-inversion beta multiplier with a 1:8 pair, about 2.3 uA a branch at tt.
* It runs from vring, because fed from vdd its supply rejection alone moved
* vring by 0.1% for each 1% of vdd.
Nmn_ref1 bias_n bias_n vss vss nmos_lvt nfin=2 l=42n
Nmn_ref8 bias_p bias_n degen vss nmos_lvt nfin=16 l=42n
R_degen degen vss {30k*rscale}
Nmp_ref1 bias_n bias_p vring vdd pmos_lvt nfin=2 l=42n
Nmp_ref2 bias_p bias_p vring vdd pmos_lvt nfin=2 l=42n

* reference start-up
* Start stays low on its capacitor while the supplies ramp, so the injector feeds
* bias_n until the sense device lifts start to vring. The pull-down is an off
* device and only leaks.
Nmp_inject bias_n start vring vdd pmos_lvt nfin=1 l=42n
Nmp_sense start bias_p vring vdd pmos_lvt nfin=1 l=42n
Nmn_leak start vss vss vss nmos_lvt nfin=1 l=42n
C_start start vss {5f*cscale}

* regulator reference, Vgs multiplier
* Process and temperature move Vgs in opposite directions between ss (125 C)
* and ff (-40 C), so vref stays near 0.39 V at all three corners. Resistor
* ratios set vref and vring, and rscale only shifts Vgs by a few mV through the
* bias current.
Nmp_vref vref bias_p vring vdd pmos_lvt nfin=4 l=42n
Nmn_vgs vref vgs_tap vss vss nmos_lvt nfin=4 l=42n
R_vgs_top vref vgs_tap {115k*rscale}
R_vgs_bot vgs_tap vss {285k*rscale}
C_vref vref vss {50f*cscale}

* error amplifier
* The pMOS mirror load ties the pass gate to vdd, so the gate follows a supply
* step without help from the loop. The tail carries about 9 uA.
Nmn_tail tail bias_n vss vss nmos_lvt nfin=8 l=42n
Nmn_fb mirror feedback tail vss nmos_lvt nfin=4 l=42n
Nmn_in drive vref tail vss nmos_lvt nfin=4 l=42n
Nmp_mirror mirror mirror vdd vdd pmos_lvt nfin=2 l=42n
Nmp_load drive mirror vdd vdd pmos_lvt nfin=2 l=42n

* regulator start-up
* Kick pulls the pass gate low until vring reaches about 0.42 V. Without it, the
* loop can sit at vring = 0 with the reference off.
R_kick vdd kick {1000k*rscale}
Nmn_kick_sense kick feedback kick_s vss nmos_lvt nfin=1 l=42n
Nmn_kick_sense2 kick_s feedback vss vss nmos_lvt nfin=1 l=42n
Nmn_kick drive kick vss vss nmos_lvt nfin=1 l=42n

* pass device, 1 mA at 85 mV drop with ss, 125 C and 0.665 V
* The ring draws about 0.23 mA at 5 GHz and tt.
Nmp_pass vring drive vdd vdd pmos_lvt nfin=320 l=21n

* stall detector, sel and fbp both high
* fbp swings to vring, which leaves its pMOS a little on when high. The
* pull-down then wins easily, and it only happens while the ring waits.
Nmn_stall_sel stallb sel stall_n vss nmos_lvt nfin=1 l=21n
Nmn_stall_fb stall_n fbp vss vss nmos_lvt nfin=1 l=21n
Nmp_stall_sel stallb sel vdd vdd pmos_lvt nfin=1 l=21n
Nmp_stall_fb stallb fbp vdd vdd pmos_lvt nfin=1 l=21n
Nmn_stall_inv stall stallb vss vss nmos_lvt nfin=1 l=21n
Nmp_stall_inv stall stallb vdd vdd pmos_lvt nfin=1 l=21n

* sink enable, a stall that outlasts about 60 ps
* In a locked period sel and fbp overlap for the few gate delays from the
* reference edge to sel falling. The RC keeps the sink off for those, and the
* enable still drops at once when the stall ends.
R_stall_delay stall stall_late {45k*rscale}
C_stall_delay stall_late vss {2f*cscale}
Nmn_sink_en_a sinkb stall sink_en_n vss nmos_lvt nfin=2 l=21n
Nmn_sink_en_b sink_en_n stall_late vss vss nmos_lvt nfin=2 l=21n
Nmp_sink_en_a sinkb stall vdd vdd pmos_lvt nfin=2 l=21n
Nmp_sink_en_b sinkb stall_late vdd vdd pmos_lvt nfin=2 l=21n

* stall sink
* While the ring waits at the multiplexer it draws nothing, and the pass
* device would pour its current into the decoupling capacitor. A copy of the
* pass device on the same gate feeds a cascoded nMOS mirror that takes that
* current from vring instead, so it follows band, vctrl and corner. The copy
* is switched off and the mirror gate held at ground outside a stall, so the
* sink draws nothing in a locked period. The stacked diodes keep the copy's
* drain within about 0.1 V of vdd, near the pass device's own drop, because a
* short channel's current moves by 30% with drain voltage.
Nmp_sink_copy copy_drain drive vdd vdd pmos_lvt nfin=80 l=21n
Nmp_sink_on sink_gate sinkb copy_drain vdd pmos_lvt nfin=16 l=21n
Nmn_sink_off sink_gate sinkb vss vss nmos_lvt nfin=2 l=21n
Nmn_sink_diode sink_gate sink_gate sink_tap vss nmos_lvt nfin=16 l=21n
Nmn_sink_diode_low sink_tap sink_tap vss vss nmos_lvt nfin=16 l=21n
Nmn_sink vring sink_gate sink_mid vss nmos_lvt nfin=64 l=21n
Nmn_sink_low sink_mid sink_tap vss vss nmos_lvt nfin=64 l=21n

* compensation and decoupling
C_miller drive vring {0.4p*cscale}
C_decouple vring vss {20p*cscale}

* feedback divider
R_fb_top vring feedback {100k*rscale}
R_fb_bot feedback vss {200k*rscale}

* reference clock buffers
Nmn_refb refb ref vss vss nmos_lvt nfin=4 l=21n
Nmp_refb refb ref vdd vdd pmos_lvt nfin=4 l=21n
Nmn_refd refd refb vss vss nmos_lvt nfin=4 l=21n
Nmp_refd refd refb vdd vdd pmos_lvt nfin=4 l=21n

* switched capacitors
* Two halves in antiphase, each charged to vring for one half period and dumped
* into the diode for the other. Two packets a period halve the ripple and
* double its frequency. Each pair of switches shares one gate, and their
* thresholds keep them from conducting together. The switches are sized to
* settle within a half period at 625 MHz.
Nmp_charge_a top_a refb vring vdd pmos_lvt nfin=8 l=21n
Nmn_dump_a top_a refb dump vss nmos_lvt nfin=8 l=21n
C_switched_a top_a vss {29.5f*cscale}
Nmp_charge_b top_b refd vring vdd pmos_lvt nfin=8 l=21n
Nmn_dump_b top_b refd dump vss nmos_lvt nfin=8 l=21n
C_switched_b top_b vss {29.5f*cscale}

* pump current diode and ripple filter
* The diode carries the trim-10 output current and sits in weak inversion.
Nmn_diode dump dump vss vss nmos_lvt nfin=16 l=42n
C_dump dump vss {0.5p*cscale}
R_filter dump mirror_gate {50k*rscale}
C_filter mirror_gate vss {100f*cscale}

* output mirror, units of nfin=4
* Trim codes 00 to 11 enable 2, 3, 4 and 5 units against the diode's 4. The
* always-on units carry a matching switch with its gate tied high.
Nmn_out_base base mirror_gate vss vss nmos_lvt nfin=8 l=42n
Nmn_sw_base iref vdd base vss nmos_lvt nfin=4 l=21n
Nmn_out_trim0 unit0 mirror_gate vss vss nmos_lvt nfin=4 l=42n
Nmn_sw_trim0 iref icp_trim0 unit0 vss nmos_lvt nfin=2 l=21n
Nmn_out_trim1 unit1 mirror_gate vss vss nmos_lvt nfin=8 l=42n
Nmn_sw_trim1 iref icp_trim1 unit1 vss nmos_lvt nfin=4 l=21n

* untrimmed unit for selgen's comparison timer
* Half the trim-10 output, with the same always-on switch, so icp_trim cannot move the timer.
Nmn_out_timer timer_unit mirror_gate vss vss nmos_lvt nfin=8 l=42n
Nmn_sw_timer itimer vdd timer_unit vss nmos_lvt nfin=4 l=21n

* wire loads
Cw_bias_n bias_n vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_degen degen vss {cwire}
Cw_start start vss {cwire}
Cw_vref vref vss {cwire}
Cw_vgs_tap vgs_tap vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_drive drive vss {cwire}
Cw_kick kick vss {cwire}
Cw_kick_s kick_s vss {cwire}
Cw_feedback feedback vss {cwire}
Cw_refb refb vss {cwire}
Cw_refd refd vss {cwire}
Cw_top_a top_a vss {cwire}
Cw_top_b top_b vss {cwire}
Cw_dump dump vss {cwire}
Cw_mirror_gate mirror_gate vss {cwire}
Cw_base base vss {cwire}
Cw_unit0 unit0 vss {cwire}
Cw_unit1 unit1 vss {cwire}
Cw_timer_unit timer_unit vss {cwire}
Cw_stallb stallb vss {cwire}
Cw_stall_n stall_n vss {cwire}
Cw_stall stall vss {cwire}
Cw_stall_late stall_late vss {cwire}
Cw_sinkb sinkb vss {cwire}
Cw_sink_en_n sink_en_n vss {cwire}
Cw_copy_drain copy_drain vss {cwire}
Cw_sink_gate sink_gate vss {cwire}
Cw_sink_tap sink_tap vss {cwire}
Cw_sink_mid sink_mid vss {cwire}

.ends biasgen
