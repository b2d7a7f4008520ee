* First ring stage, tristate multiplexer of ring feedback and reference
.subckt mux_stage fbp fbn refp refn sel selb outp outn c0 c1 vring vdd vss

* code complements, static
Nc0b_n c0b c0 vss vss nmos_lvt nfin=1 l=21n
Nc0b_p c0b c0 vdd vdd pmos_lvt nfin=1 l=21n
Nc1b_n c1b c1 vss vss nmos_lvt nfin=1 l=21n
Nc1b_p c1b c1 vdd vdd pmos_lvt nfin=1 l=21n

* Each path is a copy of delay_stage with sel or selb on its rail devices, and the two paths are device for device
* the same, so feedback and reference see one delay. Sizes and their reasons are those of delay_stage.

* feedback path, on while sel is low
Nsel_fb_n fb_rail_n selb vss vss nmos_lvt nfin=18 l=21n
Nsel_fb_p fb_rail_p sel vring vdd pmos_lvt nfin=18 l=21n
Nbase_fb_outn_n outn fbp fb_rail_n vss nmos_lvt nfin=3 l=21n
Nbase_fb_outn_p outn fbp fb_rail_p vdd pmos_lvt nfin=3 l=21n
Nbase_fb_outp_n outp fbn fb_rail_n vss nmos_lvt nfin=3 l=21n
Nbase_fb_outp_p outp fbn fb_rail_p vdd pmos_lvt nfin=3 l=21n
Nleg0_fb_n fb_leg0_n c0 fb_rail_n vss nmos_lvt nfin=4 l=21n
Nleg0_fb_p fb_leg0_p c0b fb_rail_p vdd pmos_lvt nfin=4 l=21n
Nleg0_fb_outn_n outn fbp fb_leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_fb_outn_p outn fbp fb_leg0_p vdd pmos_lvt nfin=2 l=21n
Nleg0_fb_outp_n outp fbn fb_leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_fb_outp_p outp fbn fb_leg0_p vdd pmos_lvt nfin=2 l=21n
Nleg1_fb_n fb_leg1_n c1 fb_rail_n vss nmos_lvt nfin=12 l=21n
Nleg1_fb_p fb_leg1_p c1b fb_rail_p vdd pmos_lvt nfin=12 l=21n
Nleg1_fb_outn_n outn fbp fb_leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_fb_outn_p outn fbp fb_leg1_p vdd pmos_lvt nfin=6 l=21n
Nleg1_fb_outp_n outp fbn fb_leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_fb_outp_p outp fbn fb_leg1_p vdd pmos_lvt nfin=6 l=21n

* reference path, on while sel is high
Nsel_ref_n ref_rail_n sel vss vss nmos_lvt nfin=18 l=21n
Nsel_ref_p ref_rail_p selb vring vdd pmos_lvt nfin=18 l=21n
Nbase_ref_outn_n outn refp ref_rail_n vss nmos_lvt nfin=3 l=21n
Nbase_ref_outn_p outn refp ref_rail_p vdd pmos_lvt nfin=3 l=21n
Nbase_ref_outp_n outp refn ref_rail_n vss nmos_lvt nfin=3 l=21n
Nbase_ref_outp_p outp refn ref_rail_p vdd pmos_lvt nfin=3 l=21n
Nleg0_ref_n ref_leg0_n c0 ref_rail_n vss nmos_lvt nfin=4 l=21n
Nleg0_ref_p ref_leg0_p c0b ref_rail_p vdd pmos_lvt nfin=4 l=21n
Nleg0_ref_outn_n outn refp ref_leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_ref_outn_p outn refp ref_leg0_p vdd pmos_lvt nfin=2 l=21n
Nleg0_ref_outp_n outp refn ref_leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_ref_outp_p outp refn ref_leg0_p vdd pmos_lvt nfin=2 l=21n
Nleg1_ref_n ref_leg1_n c1 ref_rail_n vss nmos_lvt nfin=12 l=21n
Nleg1_ref_p ref_leg1_p c1b ref_rail_p vdd pmos_lvt nfin=12 l=21n
Nleg1_ref_outn_n outn refp ref_leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_ref_outn_p outn refp ref_leg1_p vdd pmos_lvt nfin=6 l=21n
Nleg1_ref_outp_n outp refn ref_leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_ref_outp_p outp refn ref_leg1_p vdd pmos_lvt nfin=6 l=21n

* output latch, one fin to keep the outputs complementary without slowing the edges
Nlatch_outp_n outp outn vss vss nmos_lvt nfin=1 l=21n
Nlatch_outp_p outp outn vring vdd pmos_lvt nfin=1 l=21n
Nlatch_outn_n outn outp vss vss nmos_lvt nfin=1 l=21n
Nlatch_outn_p outn outp vring vdd pmos_lvt nfin=1 l=21n

* wire load
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_fb_rail_n fb_rail_n vss {cwire}
Cw_fb_rail_p fb_rail_p vss {cwire}
Cw_fb_leg0_n fb_leg0_n vss {cwire}
Cw_fb_leg0_p fb_leg0_p vss {cwire}
Cw_fb_leg1_n fb_leg1_n vss {cwire}
Cw_fb_leg1_p fb_leg1_p vss {cwire}
Cw_ref_rail_n ref_rail_n vss {cwire}
Cw_ref_rail_p ref_rail_p vss {cwire}
Cw_ref_leg0_n ref_leg0_n vss {cwire}
Cw_ref_leg0_p ref_leg0_p vss {cwire}
Cw_ref_leg1_n ref_leg1_n vss {cwire}
Cw_ref_leg1_p ref_leg1_p vss {cwire}
.ends mux_stage
