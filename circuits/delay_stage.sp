* Pseudo-differential ring stage with three coarse legs
.subckt delay_stage inp inn outp outn c0 c1 enp enpb enn ennb vring vdd vss

* code decode, static
* Each leg turns on from its own code (1, 2, 3), so the stage drives 3, 5, 8 or 13 fins in
* nearly equal ratios. Two binary legs gave a step of 1.5 from code 1 to 2 and a gap at ss.
* en1 (c0 or c1) and en3 (c0 and c1) pass c0 through a transmission gate and are held by a
* pull-up or pull-down otherwise. A NOR or NAND stack leaves its middle node floating at some
* codes, and the ring's operating point then failed at ff.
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

* pass devices
* They copy the select devices of mux_stage's feedback path, so every stage drives its
* outputs through the same 16-fin device from the 13 fins of input drains behind it.
* Their gates are on in the first and last stages. In the middle stage ringstart drives
* them, and turns off outp's pair while the ring sits with equal outputs.
Npass_outn_n outn enn drive_outn_n vss nmos_lvt nfin=16 l=21n
Npass_outn_p outn ennb drive_outn_p vdd pmos_lvt nfin=16 l=21n
Npass_outp_n outp enp drive_outp_n vss nmos_lvt nfin=16 l=21n
Npass_outp_p outp enpb drive_outp_p vdd pmos_lvt nfin=16 l=21n

* base drivers, 3 fins set the speed at coarse code 0
Nbase_outn_n drive_outn_n inp vss vss nmos_lvt nfin=3 l=21n
Nbase_outn_p drive_outn_p inp vring vdd pmos_lvt nfin=3 l=21n
Nbase_outp_n drive_outp_n inn vss vss nmos_lvt nfin=3 l=21n
Nbase_outp_p drive_outp_p inn vring vdd pmos_lvt nfin=3 l=21n

* coarse leg 1, 2 fins behind a switch twice its size
Nleg1_n leg1_n en1 vss vss nmos_lvt nfin=4 l=21n
Nleg1_p leg1_p en1b vring vdd pmos_lvt nfin=4 l=21n
Nleg1_outn_n drive_outn_n inp leg1_n vss nmos_lvt nfin=2 l=21n
Nleg1_outn_p drive_outn_p inp leg1_p vdd pmos_lvt nfin=2 l=21n
Nleg1_outp_n drive_outp_n inn leg1_n vss nmos_lvt nfin=2 l=21n
Nleg1_outp_p drive_outp_p inn leg1_p vdd pmos_lvt nfin=2 l=21n

* coarse leg 2, 3 fins behind a switch twice its size
Nleg2_n leg2_n c1 vss vss nmos_lvt nfin=6 l=21n
Nleg2_p leg2_p c1b vring vdd pmos_lvt nfin=6 l=21n
Nleg2_outn_n drive_outn_n inp leg2_n vss nmos_lvt nfin=3 l=21n
Nleg2_outn_p drive_outn_p inp leg2_p vdd pmos_lvt nfin=3 l=21n
Nleg2_outp_n drive_outp_n inn leg2_n vss nmos_lvt nfin=3 l=21n
Nleg2_outp_p drive_outp_p inn leg2_p vdd pmos_lvt nfin=3 l=21n

* coarse leg 3, 5 fins behind a switch twice its size
Nleg3_n leg3_n en3 vss vss nmos_lvt nfin=10 l=21n
Nleg3_p leg3_p en3b vring vdd pmos_lvt nfin=10 l=21n
Nleg3_outn_n drive_outn_n inp leg3_n vss nmos_lvt nfin=5 l=21n
Nleg3_outn_p drive_outn_p inp leg3_p vdd pmos_lvt nfin=5 l=21n
Nleg3_outp_n drive_outp_n inn leg3_n vss nmos_lvt nfin=5 l=21n
Nleg3_outp_p drive_outp_p inn leg3_p vdd pmos_lvt nfin=5 l=21n

* idle path load
* Each mux_stage output also carries the two off select devices of its idle path, with
* that path's 13 fins of input drains behind them. The same devices sit on both outputs
* here, the select copies off and the drain copies on, so outp and outn see one load that
* does not depend on their level.
Nidle_outn_n outn vss idle_outn_n vss nmos_lvt nfin=16 l=21n
Nidle_outn_p outn vdd idle_outn_p vdd pmos_lvt nfin=16 l=21n
Nidle_outp_n outp vss idle_outp_n vss nmos_lvt nfin=16 l=21n
Nidle_outp_p outp vdd idle_outp_p vdd pmos_lvt nfin=16 l=21n
Nidle_drain_outn_n idle_outn_n vdd vss vss nmos_lvt nfin=13 l=21n
Nidle_drain_outn_p idle_outn_p vss vring vdd pmos_lvt nfin=13 l=21n
Nidle_drain_outp_n idle_outp_n vdd vss vss nmos_lvt nfin=13 l=21n
Nidle_drain_outp_p idle_outp_p vss vring vdd pmos_lvt nfin=13 l=21n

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
Cw_drive_outn_n drive_outn_n vss {cwire}
Cw_drive_outn_p drive_outn_p vss {cwire}
Cw_drive_outp_n drive_outp_n vss {cwire}
Cw_drive_outp_p drive_outp_p vss {cwire}
Cw_leg1_n leg1_n vss {cwire}
Cw_leg1_p leg1_p vss {cwire}
Cw_leg2_n leg2_n vss {cwire}
Cw_leg2_p leg2_p vss {cwire}
Cw_leg3_n leg3_n vss {cwire}
Cw_leg3_p leg3_p vss {cwire}
Cw_idle_outn_n idle_outn_n vss {cwire}
Cw_idle_outn_p idle_outn_p vss {cwire}
Cw_idle_outp_n idle_outp_n vss {cwire}
Cw_idle_outp_p idle_outp_p vss {cwire}
.ends delay_stage
