* Pseudo-differential ring stage with two coarse legs
.subckt delay_stage inp inn outp outn c0 c1 vring vdd vss

* code complements, static
Nc0b_n c0b c0 vss vss nmos_lvt nfin=1 l=21n
Nc0b_p c0b c0 vdd vdd pmos_lvt nfin=1 l=21n
Nc1b_n c1b c1 vss vss nmos_lvt nfin=1 l=21n
Nc1b_p c1b c1 vdd vdd pmos_lvt nfin=1 l=21n

* rail devices
* They are always on and copy the select switches of mux_stage, so both kinds of stage drive through the same stack.
* One pair serves both outputs because only one side pulls at a time, 18 fins against 11 driver fins.
Nrail_n rail_n vdd vss vss nmos_lvt nfin=18 l=21n
Nrail_p rail_p vss vring vdd pmos_lvt nfin=18 l=21n

* base drivers, 3 fins set the speed at coarse code 0
Nbase_outn_n outn inp rail_n vss nmos_lvt nfin=3 l=21n
Nbase_outn_p outn inp rail_p vdd pmos_lvt nfin=3 l=21n
Nbase_outp_n outp inn rail_n vss nmos_lvt nfin=3 l=21n
Nbase_outp_p outp inn rail_p vdd pmos_lvt nfin=3 l=21n

* coarse leg 0, 2 fins behind a switch twice its size
Nleg0_n leg0_n c0 rail_n vss nmos_lvt nfin=4 l=21n
Nleg0_p leg0_p c0b rail_p vdd pmos_lvt nfin=4 l=21n
Nleg0_outn_n outn inp leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_outn_p outn inp leg0_p vdd pmos_lvt nfin=2 l=21n
Nleg0_outp_n outp inn leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_outp_p outp inn leg0_p vdd pmos_lvt nfin=2 l=21n

* coarse leg 1, 6 fins behind a switch twice its size
* Codes 0 to 3 drive with 3, 5, 9 and 11 fins. Self-loading squeezes that into frequency steps of about 1.4, 1.5 and 1.15.
Nleg1_n leg1_n c1 rail_n vss nmos_lvt nfin=12 l=21n
Nleg1_p leg1_p c1b rail_p vdd pmos_lvt nfin=12 l=21n
Nleg1_outn_n outn inp leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_outn_p outn inp leg1_p vdd pmos_lvt nfin=6 l=21n
Nleg1_outp_n outp inn leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_outp_p outp inn leg1_p vdd pmos_lvt nfin=6 l=21n

* idle path load
* The mux outputs carry the drains and floating stack of their idle path, so these four devices put the same load here.
* The 22 fins were set by matching the two stage delays in an open chain.
Nidle_outn_n outn vss idle_n vss nmos_lvt nfin=22 l=21n
Nidle_outn_p outn vss idle_p vdd pmos_lvt nfin=22 l=21n
Nidle_outp_n outp vdd idle_n vss nmos_lvt nfin=22 l=21n
Nidle_outp_p outp vdd idle_p vdd pmos_lvt nfin=22 l=21n

* output latch, one fin to keep the outputs complementary without slowing the edges
Nlatch_outp_n outp outn vss vss nmos_lvt nfin=1 l=21n
Nlatch_outp_p outp outn vring vdd pmos_lvt nfin=1 l=21n
Nlatch_outn_n outn outp vss vss nmos_lvt nfin=1 l=21n
Nlatch_outn_p outn outp vring vdd pmos_lvt nfin=1 l=21n

* wire load
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_rail_n rail_n vss {cwire}
Cw_rail_p rail_p vss {cwire}
Cw_leg0_n leg0_n vss {cwire}
Cw_leg0_p leg0_p vss {cwire}
Cw_leg1_n leg1_n vss {cwire}
Cw_leg1_p leg1_p vss {cwire}
Cw_idle_n idle_n vss {cwire}
Cw_idle_p idle_p vss {cwire}
.ends delay_stage
