* pfd: tri-state phase-frequency detector with edge-window flag

.subckt pfd ref fb win en timeout up upb dn dnb in_window vdd vss

* input gates, nfin=2 so each input is one small gate load
* ref passes an identical gate, also opened by win, so both edges see the
* same stack position and load, and a reference edge outside the window
* cannot set up.
Nmn_fb_top fb_nand fb fb_mid vss nmos_lvt nfin=2 l=21n
Nmn_fb_bot fb_mid win vss vss nmos_lvt nfin=2 l=21n
Nmp_fb_a fb_nand fb vdd vdd pmos_lvt nfin=2 l=21n
Nmp_fb_b fb_nand win vdd vdd pmos_lvt nfin=2 l=21n
Nmn_ref_top ref_nand ref ref_mid vss nmos_lvt nfin=2 l=21n
Nmn_ref_bot ref_mid win vss vss nmos_lvt nfin=2 l=21n
Nmp_ref_a ref_nand ref vdd vdd pmos_lvt nfin=2 l=21n
Nmp_ref_b ref_nand win vdd vdd pmos_lvt nfin=2 l=21n

* gated clocks, sized for two flops and two window samplers
Nmn_fb_inv fb_gated fb_nand vss vss nmos_lvt nfin=3 l=21n
Nmp_fb_inv fb_gated fb_nand vdd vdd pmos_lvt nfin=4 l=21n
Nmn_ref_inv ref_gated ref_nand vss vss nmos_lvt nfin=3 l=21n
Nmp_ref_inv ref_gated ref_nand vdd vdd pmos_lvt nfin=4 l=21n

* up and dn flip-flops
Xup_flop ref_gated reset reset_n up_state up_stateb vdd vss pfd_flop
Xdn_flop fb_gated reset reset_n dn_state dn_stateb vdd vss pfd_flop

* reset, both states set or the select time-out, series nMOS doubled for a fast fall
* Taken from the states themselves, so the later side has fully risen before
* the reset arrives and both outputs fall together. The time-out pMOS sits at
* vdd, so the reset does not also have to discharge the stack's middle node,
* and it is wide as it carries the edge that ends the reset.
Nmn_rst_a reset_n up_state rst_mid vss nmos_lvt nfin=4 l=21n
Nmn_rst_b rst_mid dn_state vss vss nmos_lvt nfin=4 l=21n
Nmn_rst_t reset_n timeout vss vss nmos_lvt nfin=1 l=21n
Nmp_rst_t rst_top timeout vdd vdd pmos_lvt nfin=4 l=21n
Nmp_rst_a reset_n up_state rst_top vdd pmos_lvt nfin=2 l=21n
Nmp_rst_b reset_n dn_state rst_top vdd pmos_lvt nfin=2 l=21n

* reset driver, reset = not (reset_n and en)
* The pMOS is wide for the eight flop inputs it drives. en only holds the
* detector in reset, so its devices are small and the series nMOS, which
* only ends a reset, is not critical.
Nmn_rst_inv reset reset_n rst_en vss nmos_lvt nfin=4 l=21n
Nmn_rst_en rst_en en vss vss nmos_lvt nfin=4 l=21n
Nmp_rst_inv reset reset_n vdd vdd pmos_lvt nfin=8 l=21n
Nmp_rst_en reset en vdd vdd pmos_lvt nfin=1 l=21n

* complementary outputs for the current-steering pump
Xup_out up_state up upb vdd vss pfd_outpair
Xdn_out dn_state dn dnb vdd vss pfd_outpair

* edge window
* Each flop is clocked by its own edge and samples the other. Its local clock
* buffer delays the sampling by about 5 ps, so both read high only when the
* edges lie within that time of each other.
Xfb_side ref_gated fb_gated fb_late vdd vss pfd_sample
Xref_side fb_gated ref_gated ref_late vdd vss pfd_sample

* window flag, neither side late, minimum size off the timing path
Nmn_win_a in_window fb_late vss vss nmos_lvt nfin=2 l=21n
Nmn_win_b in_window ref_late vss vss nmos_lvt nfin=2 l=21n
Nmp_win_a window_mid fb_late vdd vdd pmos_lvt nfin=2 l=21n
Nmp_win_b in_window ref_late window_mid vdd pmos_lvt nfin=2 l=21n

* wire loads
Cw_fb_nand fb_nand vss {cwire}
Cw_fb_mid fb_mid vss {cwire}
Cw_ref_nand ref_nand vss {cwire}
Cw_ref_mid ref_mid vss {cwire}
Cw_fb_gated fb_gated vss {cwire}
Cw_ref_gated ref_gated vss {cwire}
Cw_up_state up_state vss {cwire}
Cw_up_stateb up_stateb vss {cwire}
Cw_dn_state dn_state vss {cwire}
Cw_dn_stateb dn_stateb vss {cwire}
Cw_reset_n reset_n vss {cwire}
Cw_rst_mid rst_mid vss {cwire}
Cw_rst_top rst_top vss {cwire}
Cw_rst_en rst_en vss {cwire}
Cw_reset reset vss {cwire}
Cw_fb_late fb_late vss {cwire}
Cw_ref_late ref_late vss {cwire}
Cw_window_mid window_mid vss {cwire}
.ends pfd


* Static flop with its data tied high and a dominant asynchronous reset.
* The first stage arms (armed high) while clk is low and reset is low. The
* second stage sets state on the rising clk edge while armed, and holds.
.subckt pfd_flop clk reset reset_n state stateb vdd vss

* arming stage, armed = not(reset or (clk and disarmed)), small, it only has to
* settle within a half period
Nmn_arm_a armed clk arm_mid vss nmos_lvt nfin=2 l=21n
Nmn_arm_b arm_mid disarmed vss vss nmos_lvt nfin=2 l=21n
Nmn_arm_r armed reset vss vss nmos_lvt nfin=2 l=21n
Nmp_arm_a arm_top clk vdd vdd pmos_lvt nfin=2 l=21n
Nmp_arm_b arm_top disarmed vdd vdd pmos_lvt nfin=2 l=21n
Nmp_arm_r armed reset arm_top vdd pmos_lvt nfin=2 l=21n
Nmn_arm_inv disarmed armed vss vss nmos_lvt nfin=1 l=21n
Nmp_arm_inv disarmed armed vdd vdd pmos_lvt nfin=1 l=21n

* set stage, stateb = not((clk and armed and reset_n) or state)
* reset_n lifts stateb at once, so the reset may end as soon as the states
* have fallen without setting them again. The clk and armed stack is wide
* because it times the set edge.
Nmn_set_a stateb clk set_mid vss nmos_lvt nfin=4 l=21n
Nmn_set_b set_mid armed set_low vss nmos_lvt nfin=4 l=21n
Nmn_set_c set_low reset_n vss vss nmos_lvt nfin=3 l=21n
Nmn_set_h stateb state vss vss nmos_lvt nfin=1 l=21n
Nmp_set_a set_top clk vdd vdd pmos_lvt nfin=2 l=21n
Nmp_set_b set_top armed vdd vdd pmos_lvt nfin=2 l=21n
Nmp_set_h stateb state set_top vdd pmos_lvt nfin=2 l=21n
Nmp_set_r stateb reset_n vdd vdd pmos_lvt nfin=2 l=21n

* state = not(reset or stateb), series pull-up wide for a fast set
Nmn_st_r state reset vss vss nmos_lvt nfin=3 l=21n
Nmn_st_b state stateb vss vss nmos_lvt nfin=2 l=21n
Nmp_st_b st_top stateb vdd vdd pmos_lvt nfin=4 l=21n
Nmp_st_r state reset st_top vdd pmos_lvt nfin=3 l=21n

* wire loads
Cw_armed armed vss {cwire}
Cw_disarmed disarmed vss {cwire}
Cw_arm_mid arm_mid vss {cwire}
Cw_arm_top arm_top vss {cwire}
Cw_set_mid set_mid vss {cwire}
Cw_set_low set_low vss {cwire}
Cw_set_top set_top vss {cwire}
Cw_st_top st_top vss {cwire}
.ends pfd_flop


* Complementary output pair. An always-on pass gate stands in for the extra
* inverter of the true branch, so out and outb cross near mid-supply.
.subckt pfd_outpair state out outb vdd vss

* input inverter
Nmn_split statei state vss vss nmos_lvt nfin=2 l=21n
Nmp_split statei state vdd vdd pmos_lvt nfin=3 l=21n

* true branch one inverter, complement branch a pass gate
Nmn_true true statei vss vss nmos_lvt nfin=2 l=21n
Nmp_true true statei vdd vdd pmos_lvt nfin=3 l=21n
Nmn_pass comp vdd statei vss nmos_lvt nfin=1 l=21n
Nmp_pass comp vss statei vdd pmos_lvt nfin=1 l=21n

* drivers, for the pump gate pair on each output
Nmn_drv out comp vss vss nmos_lvt nfin=3 l=21n
Nmp_drv out comp vdd vdd pmos_lvt nfin=4 l=21n
Nmn_drvb outb true vss vss nmos_lvt nfin=3 l=21n
Nmp_drvb outb true vdd vdd pmos_lvt nfin=4 l=21n

* wire loads
Cw_statei statei vss {cwire}
Cw_true true vss {cwire}
Cw_comp comp vss {cwire}
.ends pfd_outpair


* Static master-slave flop for the window flags. Its output qb is the
* complement of d at the rising clk edge.
.subckt pfd_sample clk d qb vdd vss

* local clocks, minimum size, their delay sets the window
Nmn_ckb ckb clk vss vss nmos_lvt nfin=1 l=21n
Nmp_ckb ckb clk vdd vdd pmos_lvt nfin=1 l=21n
Nmn_cki cki ckb vss vss nmos_lvt nfin=1 l=21n
Nmp_cki cki ckb vdd vdd pmos_lvt nfin=1 l=21n

* master, open while clk is low
* It has no keeper. The gated clock is high for a fraction of a ring period,
* far too short for master to leak away.
Nmn_m_in master ckb d vss nmos_lvt nfin=1 l=21n
Nmp_m_in master cki d vdd pmos_lvt nfin=1 l=21n
Nmn_m_inv masterb master vss vss nmos_lvt nfin=1 l=21n
Nmp_m_inv masterb master vdd vdd pmos_lvt nfin=1 l=21n

* slave, open while clk is high, kept through the rest of the period
Nmn_s_in qb cki masterb vss nmos_lvt nfin=1 l=21n
Nmp_s_in qb ckb masterb vdd pmos_lvt nfin=1 l=21n
Nmn_s_inv q qb vss vss nmos_lvt nfin=1 l=21n
Nmp_s_inv q qb vdd vdd pmos_lvt nfin=1 l=21n
Nmn_s_fb slave_fb q vss vss nmos_lvt nfin=1 l=21n
Nmp_s_fb slave_fb q vdd vdd pmos_lvt nfin=1 l=21n
Nmn_s_keep qb ckb slave_fb vss nmos_lvt nfin=1 l=21n
Nmp_s_keep qb cki slave_fb vdd pmos_lvt nfin=1 l=21n

* wire loads
Cw_ckb ckb vss {cwire}
Cw_cki cki vss {cwire}
Cw_master master vss {cwire}
Cw_masterb masterb vss {cwire}
Cw_q q vss {cwire}
Cw_slave_fb slave_fb vss {cwire}
.ends pfd_sample
