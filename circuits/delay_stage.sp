* Pseudo-differential ring stage with two coarse legs
.subckt delay_stage inp inn outp outn c0 c1 vring vdd vss

* code complements, static
Nc0b_n c0b c0 vss vss nmos_lvt nfin=1 l=21n
Nc0b_p c0b c0 vdd vdd pmos_lvt nfin=1 l=21n
Nc1b_n c1b c1 vss vss nmos_lvt nfin=1 l=21n
Nc1b_p c1b c1 vdd vdd pmos_lvt nfin=1 l=21n

* pass devices
* They copy the select devices of mux_stage's feedback path with their gates
* tied on, so every stage drives its output through the same 16-fin device
* from an 11-fin drain node.
Npass_outn_n outn vdd drive_outn_n vss nmos_lvt nfin=16 l=21n
Npass_outn_p outn vss drive_outn_p vdd pmos_lvt nfin=16 l=21n
Npass_outp_n outp vdd drive_outp_n vss nmos_lvt nfin=16 l=21n
Npass_outp_p outp vss drive_outp_p vdd pmos_lvt nfin=16 l=21n

* base drivers, 3 fins set the speed at coarse code 0
Nbase_outn_n drive_outn_n inp vss vss nmos_lvt nfin=3 l=21n
Nbase_outn_p drive_outn_p inp vring vdd pmos_lvt nfin=3 l=21n
Nbase_outp_n drive_outp_n inn vss vss nmos_lvt nfin=3 l=21n
Nbase_outp_p drive_outp_p inn vring vdd pmos_lvt nfin=3 l=21n

* coarse leg 0, 2 fins behind a switch twice its size
Nleg0_n leg0_n c0 vss vss nmos_lvt nfin=4 l=21n
Nleg0_p leg0_p c0b vring vdd pmos_lvt nfin=4 l=21n
Nleg0_outn_n drive_outn_n inp leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_outn_p drive_outn_p inp leg0_p vdd pmos_lvt nfin=2 l=21n
Nleg0_outp_n drive_outp_n inn leg0_n vss nmos_lvt nfin=2 l=21n
Nleg0_outp_p drive_outp_p inn leg0_p vdd pmos_lvt nfin=2 l=21n

* coarse leg 1, 6 fins behind a switch twice its size
* Codes 0 to 3 drive with 3, 5, 9 and 11 fins. Self-loading squeezes that into frequency steps of about 1.4, 1.5 and 1.15.
Nleg1_n leg1_n c1 vss vss nmos_lvt nfin=12 l=21n
Nleg1_p leg1_p c1b vring vdd pmos_lvt nfin=12 l=21n
Nleg1_outn_n drive_outn_n inp leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_outn_p drive_outn_p inp leg1_p vdd pmos_lvt nfin=6 l=21n
Nleg1_outp_n drive_outp_n inn leg1_n vss nmos_lvt nfin=6 l=21n
Nleg1_outp_p drive_outp_p inn leg1_p vdd pmos_lvt nfin=6 l=21n

* idle path load
* Each mux_stage output also carries the off select devices of its idle path,
* with that path's 11 fins of drain behind them. The same devices sit on both
* outputs here, the select copies off and the drain copies on, so outp and
* outn see one load that does not depend on their level.
Nidle_outn_n outn vss idle_outn_n vss nmos_lvt nfin=16 l=21n
Nidle_outn_p outn vdd idle_outn_p vdd pmos_lvt nfin=16 l=21n
Nidle_outp_n outp vss idle_outp_n vss nmos_lvt nfin=16 l=21n
Nidle_outp_p outp vdd idle_outp_p vdd pmos_lvt nfin=16 l=21n
Nidle_drain_outn_n idle_outn_n vdd vss vss nmos_lvt nfin=11 l=21n
Nidle_drain_outn_p idle_outn_p vss vring vdd pmos_lvt nfin=11 l=21n
Nidle_drain_outp_n idle_outp_n vdd vss vss nmos_lvt nfin=11 l=21n
Nidle_drain_outp_p idle_outp_p vss vring vdd pmos_lvt nfin=11 l=21n

* output latch, one fin to keep the outputs complementary without slowing the edges
Nlatch_outp_n outp outn vss vss nmos_lvt nfin=1 l=21n
Nlatch_outp_p outp outn vring vdd pmos_lvt nfin=1 l=21n
Nlatch_outn_n outn outp vss vss nmos_lvt nfin=1 l=21n
Nlatch_outn_p outn outp vring vdd pmos_lvt nfin=1 l=21n

* wire load
Cw_c0b c0b vss {cwire}
Cw_c1b c1b vss {cwire}
Cw_drive_outn_n drive_outn_n vss {cwire}
Cw_drive_outn_p drive_outn_p vss {cwire}
Cw_drive_outp_n drive_outp_n vss {cwire}
Cw_drive_outp_p drive_outp_p vss {cwire}
Cw_leg0_n leg0_n vss {cwire}
Cw_leg0_p leg0_p vss {cwire}
Cw_leg1_n leg1_n vss {cwire}
Cw_leg1_p leg1_p vss {cwire}
Cw_idle_outn_n idle_outn_n vss {cwire}
Cw_idle_outn_p idle_outn_p vss {cwire}
Cw_idle_outp_n idle_outp_n vss {cwire}
Cw_idle_outp_p idle_outp_p vss {cwire}
.ends delay_stage
