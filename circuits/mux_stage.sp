* First ring stage, tristate multiplexer of ring feedback and reference
.subckt mux_stage fbp fbn refp refn sel selb outp outn c0 c1 vring vdd vss

* code decode, static, as in delay_stage
Nc1b_n c1b c1 vss vss nmos_lvt nfin=1 l=21n
Nc1b_p c1b c1 vdd vdd pmos_lvt nfin=1 l=21n
Nen1_n en1 c1b c0 vss nmos_lvt nfin=1 l=21n
Nen1_p en1 c1 c0 vdd pmos_lvt nfin=1 l=21n
Nen1_up en1 c1b vdd vdd pmos_lvt nfin=1 l=21n
Nen1b_n en1b en1 vss vss nmos_lvt nfin=1 l=21n
Nen1b_p en1b en1 vdd vdd pmos_lvt nfin=1 l=21n
Nen3_n en3 c1 c0 vss nmos_lvt nfin=1 l=21n
Nen3_p en3 c1b c0 vdd pmos_lvt nfin=1 l=21n
Nen3_down en3 c1b vss vss nmos_lvt nfin=1 l=21n
Nen3b_n en3b en3 vss vss nmos_lvt nfin=1 l=21n
Nen3b_p en3b en3 vdd vdd pmos_lvt nfin=1 l=21n

* The select devices sit between the input devices and the outputs, so the idle path's inputs
* and internal nodes never reach outp and outn. With the select devices at the rails, the
* reference's falling edge switched the idle input devices onto the outputs in mid-cycle and
* shortened one ring period in eight by about 6 ps.
* The two paths are device for device the same, so feedback and reference see one delay.

* feedback path, on while sel is low
* select devices, one per output, 16 fins to carry the 13 input fins behind them
Nsel_fb_outn_n outn selb fb_outn_n vss nmos_lvt nfin=16 l=21n
Nsel_fb_outn_p outn sel fb_outn_p vdd pmos_lvt nfin=16 l=21n
Nsel_fb_outp_n outp selb fb_outp_n vss nmos_lvt nfin=16 l=21n
Nsel_fb_outp_p outp sel fb_outp_p vdd pmos_lvt nfin=16 l=21n
* base inputs, 3 fins set the speed at coarse code 0
Nbase_fb_outn_n fb_outn_n fbp vss vss nmos_lvt nfin=3 l=21n
Nbase_fb_outn_p fb_outn_p fbp vring vdd pmos_lvt nfin=3 l=21n
Nbase_fb_outp_n fb_outp_n fbn vss vss nmos_lvt nfin=3 l=21n
Nbase_fb_outp_p fb_outp_p fbn vring vdd pmos_lvt nfin=3 l=21n
* coarse leg 1, 2 fins behind a switch twice its size
Nleg1_fb_n fb_leg1_n en1 vss vss nmos_lvt nfin=4 l=21n
Nleg1_fb_p fb_leg1_p en1b vring vdd pmos_lvt nfin=4 l=21n
Nleg1_fb_outn_n fb_outn_n fbp fb_leg1_n vss nmos_lvt nfin=2 l=21n
Nleg1_fb_outn_p fb_outn_p fbp fb_leg1_p vdd pmos_lvt nfin=2 l=21n
Nleg1_fb_outp_n fb_outp_n fbn fb_leg1_n vss nmos_lvt nfin=2 l=21n
Nleg1_fb_outp_p fb_outp_p fbn fb_leg1_p vdd pmos_lvt nfin=2 l=21n
* coarse leg 2, 3 fins behind a switch twice its size
Nleg2_fb_n fb_leg2_n c1 vss vss nmos_lvt nfin=6 l=21n
Nleg2_fb_p fb_leg2_p c1b vring vdd pmos_lvt nfin=6 l=21n
Nleg2_fb_outn_n fb_outn_n fbp fb_leg2_n vss nmos_lvt nfin=3 l=21n
Nleg2_fb_outn_p fb_outn_p fbp fb_leg2_p vdd pmos_lvt nfin=3 l=21n
Nleg2_fb_outp_n fb_outp_n fbn fb_leg2_n vss nmos_lvt nfin=3 l=21n
Nleg2_fb_outp_p fb_outp_p fbn fb_leg2_p vdd pmos_lvt nfin=3 l=21n
* coarse leg 3, 5 fins behind a switch twice its size
Nleg3_fb_n fb_leg3_n en3 vss vss nmos_lvt nfin=10 l=21n
Nleg3_fb_p fb_leg3_p en3b vring vdd pmos_lvt nfin=10 l=21n
Nleg3_fb_outn_n fb_outn_n fbp fb_leg3_n vss nmos_lvt nfin=5 l=21n
Nleg3_fb_outn_p fb_outn_p fbp fb_leg3_p vdd pmos_lvt nfin=5 l=21n
Nleg3_fb_outp_n fb_outp_n fbn fb_leg3_n vss nmos_lvt nfin=5 l=21n
Nleg3_fb_outp_p fb_outp_p fbn fb_leg3_p vdd pmos_lvt nfin=5 l=21n

* reference path, on while sel is high, sized as the feedback path
Nsel_ref_outn_n outn sel ref_outn_n vss nmos_lvt nfin=16 l=21n
Nsel_ref_outn_p outn selb ref_outn_p vdd pmos_lvt nfin=16 l=21n
Nsel_ref_outp_n outp sel ref_outp_n vss nmos_lvt nfin=16 l=21n
Nsel_ref_outp_p outp selb ref_outp_p vdd pmos_lvt nfin=16 l=21n
Nbase_ref_outn_n ref_outn_n refp vss vss nmos_lvt nfin=3 l=21n
Nbase_ref_outn_p ref_outn_p refp vring vdd pmos_lvt nfin=3 l=21n
Nbase_ref_outp_n ref_outp_n refn vss vss nmos_lvt nfin=3 l=21n
Nbase_ref_outp_p ref_outp_p refn vring vdd pmos_lvt nfin=3 l=21n
Nleg1_ref_n ref_leg1_n en1 vss vss nmos_lvt nfin=4 l=21n
Nleg1_ref_p ref_leg1_p en1b vring vdd pmos_lvt nfin=4 l=21n
Nleg1_ref_outn_n ref_outn_n refp ref_leg1_n vss nmos_lvt nfin=2 l=21n
Nleg1_ref_outn_p ref_outn_p refp ref_leg1_p vdd pmos_lvt nfin=2 l=21n
Nleg1_ref_outp_n ref_outp_n refn ref_leg1_n vss nmos_lvt nfin=2 l=21n
Nleg1_ref_outp_p ref_outp_p refn ref_leg1_p vdd pmos_lvt nfin=2 l=21n
Nleg2_ref_n ref_leg2_n c1 vss vss nmos_lvt nfin=6 l=21n
Nleg2_ref_p ref_leg2_p c1b vring vdd pmos_lvt nfin=6 l=21n
Nleg2_ref_outn_n ref_outn_n refp ref_leg2_n vss nmos_lvt nfin=3 l=21n
Nleg2_ref_outn_p ref_outn_p refp ref_leg2_p vdd pmos_lvt nfin=3 l=21n
Nleg2_ref_outp_n ref_outp_n refn ref_leg2_n vss nmos_lvt nfin=3 l=21n
Nleg2_ref_outp_p ref_outp_p refn ref_leg2_p vdd pmos_lvt nfin=3 l=21n
Nleg3_ref_n ref_leg3_n en3 vss vss nmos_lvt nfin=10 l=21n
Nleg3_ref_p ref_leg3_p en3b vring vdd pmos_lvt nfin=10 l=21n
Nleg3_ref_outn_n ref_outn_n refp ref_leg3_n vss nmos_lvt nfin=5 l=21n
Nleg3_ref_outn_p ref_outn_p refp ref_leg3_p vdd pmos_lvt nfin=5 l=21n
Nleg3_ref_outp_n ref_outp_n refn ref_leg3_n vss nmos_lvt nfin=5 l=21n
Nleg3_ref_outp_p ref_outp_p refn ref_leg3_p vdd pmos_lvt nfin=5 l=21n

* output latch, one fin to keep the outputs complementary without slowing the edges
Nlatch_outp_n outp outn vss vss nmos_lvt nfin=1 l=21n
Nlatch_outp_p outp outn vring vdd pmos_lvt nfin=1 l=21n
Nlatch_outn_n outn outp vss vss nmos_lvt nfin=1 l=21n
Nlatch_outn_p outn outp vring vdd pmos_lvt nfin=1 l=21n

* wire load
Cw_c1b c1b vss {cwire}
Cw_en1 en1 vss {cwire}
Cw_en1b en1b vss {cwire}
Cw_en3 en3 vss {cwire}
Cw_en3b en3b vss {cwire}
Cw_fb_outn_n fb_outn_n vss {cwire}
Cw_fb_outn_p fb_outn_p vss {cwire}
Cw_fb_outp_n fb_outp_n vss {cwire}
Cw_fb_outp_p fb_outp_p vss {cwire}
Cw_fb_leg1_n fb_leg1_n vss {cwire}
Cw_fb_leg1_p fb_leg1_p vss {cwire}
Cw_fb_leg2_n fb_leg2_n vss {cwire}
Cw_fb_leg2_p fb_leg2_p vss {cwire}
Cw_fb_leg3_n fb_leg3_n vss {cwire}
Cw_fb_leg3_p fb_leg3_p vss {cwire}
Cw_ref_outn_n ref_outn_n vss {cwire}
Cw_ref_outn_p ref_outn_p vss {cwire}
Cw_ref_outp_n ref_outp_n vss {cwire}
Cw_ref_outp_p ref_outp_p vss {cwire}
Cw_ref_leg1_n ref_leg1_n vss {cwire}
Cw_ref_leg1_p ref_leg1_p vss {cwire}
Cw_ref_leg2_n ref_leg2_n vss {cwire}
Cw_ref_leg2_p ref_leg2_p vss {cwire}
Cw_ref_leg3_n ref_leg3_n vss {cwire}
Cw_ref_leg3_p ref_leg3_p vss {cwire}
.ends mux_stage
