* cpump: current-steering charge pump with enable, preset and vctrl window

.subckt cpump up upb dn dnb iref en preset fast win timeout vcp vctrl vc_lo vc_hi vdd vss
+ params: vlo_fraction=0.386 vhi_fraction=0.8 fast_position=0.25

* reference diode and its copy into the nMOS side
* Matching sizes assume 15 mV sigma of threshold offset for one fin, falling
* as one over the root of the fins, with length not counted. Near vhi the up
* source cannot follow a change of the dn current, so the reference chain,
* the balance pair and its mirror all set up against dn there.
Nmp_ref iref iref vdd vdd pmos_lvt nfin=32 l=84n
Nmp_copy bias_n iref vdd vdd pmos_lvt nfin=32 l=84n

* nMOS reference under a switch replica
* The replica, gate at vdd like a closed dn switch, drops the reference
* drain to about the source node of the pump at mid-range, so the copy
* ratio holds across the control range despite the short channel's low output
* resistance.
Nmn_ref_switch bias_n vdd ref_drain vss nmos_lvt nfin=4 l=21n
Nmn_ref ref_drain bias_n vss vss nmos_lvt nfin=32 l=84n

* current sources
* The dn source is wide, so it runs near weak inversion with little headroom
* at vlo. It has 248 fins against the reference's 32, a little under 8 x iref,
* because its current still rises by about 8% from vlo to vhi and we centre
* that rise on 100 uA. The up source is set by the balance amplifier, and it
* is wide for headroom at vhi.
Nmn_src src_n bias_n vss vss nmos_lvt nfin=248 l=84n
Nmp_src src_p bias_p vdd vdd pmos_lvt nfin=384 l=84n

* steering switches
* The up switches are wide so that the up source keeps about 100 mV at vhi
* at ss, where it is in triode and its current follows its drain voltage.
Nmp_up_out sample gate_up_out src_p vdd pmos_lvt nfin=40 l=21n
Nmp_up_dummy dummy gate_up_dummy src_p vdd pmos_lvt nfin=40 l=21n
Nmn_dn_out sample gate_dn_out src_n vss nmos_lvt nfin=16 l=21n
Nmn_dn_dummy dummy gate_dn_dummy src_n vss nmos_lvt nfin=16 l=21n

* dummy node
* Both currents meet here whenever they are not steered to vcp. While the
* pump is enabled the balance amplifier moves bias_p until this node sits at
* vctrl, which makes the up current equal to the dn current at the present
* control voltage.
Cdummy dummy vss {300f*cscale}

* sampling capacitor
* The pump charges it alone while win is high, and it joins vcp only after a
* window that ended on a reference edge. After a time-out its charge is
* thrown away: it is tied to dummy, which the balance amplifier holds at
* vctrl, until the next window opens. 40 fF keeps a 100 ps pull-in pulse
* below the up source's headroom, and lfilter keeps only 10 fF at vcp.
Csample sample vss {40f*cscale}

* commit switch, sample to vcp, off while win or timeout is high or hold is set
* nfin=4, so its resistance is small against the filter's 5 kohm
Nmn_commit sample commit vcp vss nmos_lvt nfin=4 l=21n
Nmp_commit sample commitb vcp vdd pmos_lvt nfin=4 l=21n

* restore switch, sample to dummy while hold is set and win is low
* nfin=2 settles 40 fF within a ring period
Nmn_restore sample restore dummy vss nmos_lvt nfin=2 l=21n
Nmp_restore sample restoreb dummy vdd pmos_lvt nfin=2 l=21n

* logic levels at rest
* Every node of the logic below is driven while the pump rests, with en and
* the preset at either level and win and timeout low. The latches and the
* selects are built from pass gates, and where a stack of two off devices is
* left, a clamp ties its middle node. At ff and -40 C such a node was held
* only by a few pA of leakage, and the pump's operating point failed on it.

* time-out latch, held = not preset and (timeout or (held and not win))
* The time-out rises before win falls, so held is set while commit is still
* off. It clears when the next window opens. It stays set when the watchdog
* drops cp_en, so vctrl holds and the sampling node waits on dummy. The preset
* also clears it, which gives it a defined state at power-up. Small devices,
* as it changes at most once a period.
Nmn_win_inv winb win vss vss nmos_lvt nfin=1 l=21n
Nmp_win_inv winb win vdd vdd pmos_lvt nfin=1 l=21n
Nmn_held_preset heldb preset_b held_mid vss nmos_lvt nfin=2 l=21n
Nmn_held_to held_mid timeout vss vss nmos_lvt nfin=2 l=21n
Nmn_held_keep held_mid held held_low vss nmos_lvt nfin=2 l=21n
Nmn_held_win held_low winb vss vss nmos_lvt nfin=2 l=21n
Nmn_held_clamp held_mid preset vss vss nmos_lvt nfin=1 l=21n
Nmp_held_preset heldb preset_b vdd vdd pmos_lvt nfin=1 l=21n
Nmp_held_to heldb timeout held_top vdd pmos_lvt nfin=1 l=21n
Nmp_held_keep held_top held vdd vdd pmos_lvt nfin=1 l=21n
Nmp_held_win held_top winb vdd vdd pmos_lvt nfin=1 l=21n
Nmn_held_inv held heldb vss vss nmos_lvt nfin=1 l=21n
Nmp_held_inv held heldb vdd vdd pmos_lvt nfin=1 l=21n

* window after a time-out, skip = held sampled as win rises, kept to the next rise
* After a time-out the ring was either released early by the select time-out
* or held through a whole period, so the next comparison says nothing about
* the loop and is thrown away as well. A master latch follows held while win is low and a
* slave takes it when win opens, both cleared by the preset. held clears
* three gate delays after win rises, well after the master has closed.
Nmn_carry_in carry_in held vss vss nmos_lvt nfin=1 l=21n
Nmp_carry_in carry_in held vdd vdd pmos_lvt nfin=1 l=21n
Nmn_carry_in_pass carryb winb carry_in vss nmos_lvt nfin=1 l=21n
Nmp_carry_in_pass carryb win carry_in vdd pmos_lvt nfin=1 l=21n
Nmn_carry_keep carry_keep carry vss vss nmos_lvt nfin=1 l=21n
Nmp_carry_keep carry_keep carry vdd vdd pmos_lvt nfin=1 l=21n
Nmn_carry_keep_pass carryb win carry_keep vss nmos_lvt nfin=1 l=21n
Nmp_carry_keep_pass carryb winb carry_keep vdd pmos_lvt nfin=1 l=21n
Nmp_carry_nor1 carry_nor_p preset vdd vdd pmos_lvt nfin=1 l=21n
Nmp_carry_nor2 carry carryb carry_nor_p vdd pmos_lvt nfin=1 l=21n
Nmn_carry_nor1 carry preset vss vss nmos_lvt nfin=1 l=21n
Nmn_carry_nor2 carry carryb vss vss nmos_lvt nfin=1 l=21n
Nmn_carry_clamp carry_nor_p preset vss vss nmos_lvt nfin=1 l=21n

Nmn_skip_in skip_in carry vss vss nmos_lvt nfin=1 l=21n
Nmp_skip_in skip_in carry vdd vdd pmos_lvt nfin=1 l=21n
Nmn_skip_in_pass skipb win skip_in vss nmos_lvt nfin=1 l=21n
Nmp_skip_in_pass skipb winb skip_in vdd pmos_lvt nfin=1 l=21n
Nmn_skip_keep skip_keep skip vss vss nmos_lvt nfin=1 l=21n
Nmp_skip_keep skip_keep skip vdd vdd pmos_lvt nfin=1 l=21n
Nmn_skip_keep_pass skipb winb skip_keep vss nmos_lvt nfin=1 l=21n
Nmp_skip_keep_pass skipb win skip_keep vdd pmos_lvt nfin=1 l=21n
Nmp_skip_nor1 skip_nor_p preset vdd vdd pmos_lvt nfin=1 l=21n
Nmp_skip_nor2 skip skipb skip_nor_p vdd pmos_lvt nfin=1 l=21n
Nmn_skip_nor1 skip preset vss vss nmos_lvt nfin=1 l=21n
Nmn_skip_nor2 skip skipb vss vss nmos_lvt nfin=1 l=21n
Nmn_skip_clamp skip_nor_p preset vss vss nmos_lvt nfin=1 l=21n

* hold = parked ? 1 : (held ? 1 : skip)
Nmp_either_held either heldb vdd vdd pmos_lvt nfin=2 l=21n
Nmn_either_skip either heldb skip vss nmos_lvt nfin=1 l=21n
Nmp_either_skip either held skip vdd pmos_lvt nfin=1 l=21n
Nmp_hold_parked hold parkedb vdd vdd pmos_lvt nfin=2 l=21n
Nmn_hold_either hold parkedb either vss nmos_lvt nfin=1 l=21n
Nmp_hold_either hold parked either vdd pmos_lvt nfin=1 l=21n
Nmn_holdb holdb hold vss vss nmos_lvt nfin=1 l=21n
Nmp_holdb holdb hold vdd vdd pmos_lvt nfin=1 l=21n

* commit = nor(win, timeout, hold), the pMOS stack at nfin=3
Nmn_commit_w commit win vss vss nmos_lvt nfin=1 l=21n
Nmn_commit_t commit timeout vss vss nmos_lvt nfin=1 l=21n
Nmn_commit_h commit hold vss vss nmos_lvt nfin=1 l=21n
Nmp_commit_w commit_p1 win vdd vdd pmos_lvt nfin=3 l=21n
Nmp_commit_t commit_p2 timeout commit_p1 vdd pmos_lvt nfin=3 l=21n
Nmp_commit_h commit hold commit_p2 vdd pmos_lvt nfin=3 l=21n
Nmn_commit_inv commitb commit vss vss nmos_lvt nfin=2 l=21n
Nmp_commit_inv commitb commit vdd vdd pmos_lvt nfin=2 l=21n

* restore = nor(holdb, win)
Nmn_restore_h restore holdb vss vss nmos_lvt nfin=1 l=21n
Nmn_restore_w restore win vss vss nmos_lvt nfin=1 l=21n
Nmp_restore_h restore_p holdb vdd vdd pmos_lvt nfin=2 l=21n
Nmp_restore_w restore win restore_p vdd pmos_lvt nfin=2 l=21n
Nmn_restore_inv restoreb restore vss vss nmos_lvt nfin=1 l=21n
Nmp_restore_inv restoreb restore vdd vdd pmos_lvt nfin=1 l=21n

* disable = en ? preset : 1, enable = en and not preset
Nmn_preset_inv preset_b preset vss vss nmos_lvt nfin=1 l=21n
Nmp_preset_inv preset_b preset vdd vdd pmos_lvt nfin=1 l=21n
Nmn_enb enb en vss vss nmos_lvt nfin=1 l=21n
Nmp_enb enb en vdd vdd pmos_lvt nfin=1 l=21n
Nmp_disable_en disable en vdd vdd pmos_lvt nfin=1 l=21n
Nmn_disable_pass disable en preset vss nmos_lvt nfin=2 l=21n
Nmp_disable_pass disable enb preset vdd pmos_lvt nfin=2 l=21n
Nmn_enable enable disable vss vss nmos_lvt nfin=2 l=21n
Nmp_enable enable disable vdd vdd pmos_lvt nfin=2 l=21n

* parked = not en and not preset, the watchdog's hold
* With the reference stopped biasgen's current dies. Parked opens the commit
* switch through hold and ties the sampling node to dummy, so only the commit
* switch's own leakage reaches vcp. The up source needs no cut, as the diode
* switch follows the dying current.
* It is en ? 0 : not preset, a pull-down and a pass gate.
Nmn_parked_en parked en vss vss nmos_lvt nfin=1 l=21n
Nmn_parked_pass parked enb preset_b vss nmos_lvt nfin=1 l=21n
Nmp_parked_pass parked en preset_b vdd pmos_lvt nfin=1 l=21n
Nmn_parked_inv parkedb parked vss vss nmos_lvt nfin=1 l=21n
Nmp_parked_inv parkedb parked vdd vdd pmos_lvt nfin=1 l=21n

* switch drivers, skewed
* The dummy switches close fast and open slowly, so each pair makes before it
* breaks and the source nodes never lose their path. The output switches
* also open fast, because the up switch opens at a gate voltage that follows
* src_p, and with a slow edge it stayed on longer than the dn switch near
* vhi. Only the output switches are gated by enable. A dummy switch may open
* for the length of a pulse while the pump is disabled, which only dumps the
* source node's charge on dummy.

* gate_up_out = nand(up, enable)
Nmn_uo_a gate_up_out up uo_mid vss nmos_lvt nfin=9 l=21n
Nmn_uo_b uo_mid enable vss vss nmos_lvt nfin=9 l=21n
Nmp_uo_a gate_up_out up vdd vdd pmos_lvt nfin=12 l=21n
Nmp_uo_b gate_up_out enable vdd vdd pmos_lvt nfin=8 l=21n
Nmp_uo_clamp uo_mid enable vdd vdd pmos_lvt nfin=1 l=21n

* gate_up_dummy = not upb
Nmn_ud gate_up_dummy upb vss vss nmos_lvt nfin=12 l=21n
Nmp_ud gate_up_dummy upb vdd vdd pmos_lvt nfin=4 l=21n

* gate_dn_out = nor(dnb, disable)
Nmn_do_a gate_dn_out dnb vss vss nmos_lvt nfin=6 l=21n
Nmn_do_b gate_dn_out disable vss vss nmos_lvt nfin=4 l=21n
Nmp_do_a gate_dn_out dnb do_mid vdd pmos_lvt nfin=7 l=21n
Nmp_do_b do_mid disable vdd vdd pmos_lvt nfin=7 l=21n
Nmn_do_clamp do_mid disable vss vss nmos_lvt nfin=1 l=21n

* gate_dn_dummy = not dn
Nmn_dd gate_dn_dummy dn vss vss nmos_lvt nfin=1 l=21n
Nmp_dd gate_dn_dummy dn vdd vdd pmos_lvt nfin=6 l=21n

* input load trim
* dn sees n7 + p11 fins against n9 + p12 on up, and dnb n8 + p9 against
* n12 + p9 on upb. The trim sets the net charge at zero skew, which it holds
* within 0.5 ps from vlo to vhi at every corner with the detector's up on the
* sink inputs, as in the IP.
Nmn_trim_dn vss dn vss vss nmos_lvt nfin=6 l=21n
Nmp_trim_dn vdd dn vdd vdd pmos_lvt nfin=5 l=21n
Nmp_trim_upb vdd upb vdd vdd pmos_lvt nfin=5 l=21n
Nmn_trim_dnb vss dnb vss vss nmos_lvt nfin=2 l=21n
Nmp_trim_dnb vdd dnb vdd vdd pmos_lvt nfin=2 l=21n

* balance amplifier onto bias_p
* An nMOS pair alone reaches from vlo to vhi. Wide input devices keep the
* gate-source voltage low, so the tail stays out of triode at vlo. Near vhi
* the up source is in triode and a few mV of error here costs several
* percent of up current, so the pair and the mirror are long for gain and
* wide for matching.
Nmn_bal_tail bal_tail bias_n vss vss nmos_lvt nfin=8 l=84n
Nmn_bal_plus bal_load dummy bal_tail vss nmos_lvt nfin=16 l=168n
Nmn_bal_minus bias_p vctrl bal_tail vss nmos_lvt nfin=16 l=168n
Nmp_bal_diode bal_load bal_load vdd vdd pmos_lvt nfin=8 l=168n
Nmp_bal_mirror bias_p bal_load vdd vdd pmos_lvt nfin=8 l=168n

* balance loop compensation
* The loop has a second high-impedance node at dummy, so bias_p carries the
* dominant pole and a series resistor adds the zero that keeps it stable.
Rcomp bias_p comp_mid {4k*rscale}
Ccomp comp_mid vdd {2p*cscale}

* up source diode while the outputs are disabled
* With enable low (capture, reset and the park) the switch ties bias_p to
* src_p, so the up source carries the dn current within a few Rcomp Ccomp
* time constants. The amplifier alone slews Ccomp at about 1.5 mV/ns, over
* 200 ns from vdd, and a pump enabled sooner sank charge every period. In the
* park the diode follows biasgen's dying current, so nothing may pull bias_p
* to vdd while the switch is on.
* n4 p8 is 1.0 to 2.1 kohm on over the corners, small against Rcomp, and
* leaks about 1 nA off at ff and 125 C (schematic, dc runs of the switch).
Nmn_up_diode bias_p disable src_p vss nmos_lvt nfin=4 l=21n
Nmp_up_diode bias_p enable src_p vdd pmos_lvt nfin=8 l=21n

* threshold ladder, taps as fractions of vdd
Rladder_top vdd tap_hi {350k*rscale*(1-vhi_fraction)}
Rladder_middle tap_hi tap_lo {350k*rscale*(vhi_fraction-vlo_fraction)}
Rladder_bottom tap_lo vss {350k*rscale*vlo_fraction}

* vc_hi comparator, nMOS pair for the upper threshold
* Four fins a side keep the random offset near 15 mV. The mirror output only
* swings fully upwards, so a second inverter restores the polarity. The first
* inverter switches high, near the diode voltage, and the devices are long,
* because a drain voltage difference in the pair and mirror put the trip
* 35 mV below the tap at ss.
Nmn_hi_tail hi_tail bias_n vss vss nmos_lvt nfin=4 l=84n
Nmn_hi_plus hi_load vctrl hi_tail vss nmos_lvt nfin=4 l=84n
Nmn_hi_minus hi_out tap_hi hi_tail vss nmos_lvt nfin=4 l=84n
Nmp_hi_diode hi_load hi_load vdd vdd pmos_lvt nfin=4 l=168n
Nmp_hi_mirror hi_out hi_load vdd vdd pmos_lvt nfin=4 l=168n
Nmn_hi_inv1 hi_outb hi_out vss vss nmos_lvt nfin=1 l=42n
Nmp_hi_inv1 hi_outb hi_out vdd vdd pmos_lvt nfin=3 l=42n
Nmn_hi_inv2 vc_hi hi_outb vss vss nmos_lvt nfin=2 l=21n
Nmp_hi_inv2 vc_hi hi_outb vdd vdd pmos_lvt nfin=2 l=21n

* vc_lo comparator, pMOS pair for the lower threshold, arranged like vc_hi
Nmp_lo_tail lo_tail iref vdd vdd pmos_lvt nfin=8 l=84n
Nmp_lo_plus lo_load tap_lo lo_tail vdd pmos_lvt nfin=4 l=42n
Nmp_lo_minus lo_out vctrl lo_tail vdd pmos_lvt nfin=4 l=42n
Nmn_lo_diode lo_load lo_load vss vss nmos_lvt nfin=4 l=84n
Nmn_lo_mirror lo_out lo_load vss vss nmos_lvt nfin=4 l=84n
Nmn_lo_inv1 lo_outb lo_out vss vss nmos_lvt nfin=1 l=42n
Nmp_lo_inv1 lo_outb lo_out vdd vdd pmos_lvt nfin=1 l=42n
Nmn_lo_inv2 vc_lo lo_outb vss vss nmos_lvt nfin=2 l=21n
Nmp_lo_inv2 vc_lo lo_outb vdd vdd pmos_lvt nfin=2 l=21n

* preset divider onto vctrl, at the middle of the window or at the fast tap
* An open switch leaks into vctrl through the divider. The pMOS is long and
* the nMOS wide so that the two leaks roughly cancel, because at 125 C a
* short pMOS was worth 0.2 ps of charge every reference period.
* The fast tap shorts the lower part of the bottom resistor. Its switch sits
* inside the divider, in series with the open end switches, so it adds no
* leak path into vctrl and needs no gating by preset.
.param mid_fraction={(vlo_fraction+vhi_fraction)/2}
.param fast_fraction={vlo_fraction+fast_position*(vhi_fraction-vlo_fraction)}
.param fast_bottom={(1-mid_fraction)*fast_fraction/(1-fast_fraction)}
Nmp_preset preset_top preset_b vdd vdd pmos_lvt nfin=8 l=84n
Rpreset_top preset_top vctrl {20k*rscale*(1-mid_fraction)}
Rpreset_bottom vctrl preset_fast {20k*rscale*fast_bottom}
Rpreset_slow preset_fast preset_bottom {20k*rscale*(mid_fraction-fast_bottom)}
* nfin=4, which with the end switches puts the fast tap at a quarter of the window at tt
Nmn_preset_fast preset_fast fast preset_bottom vss nmos_lvt nfin=4 l=21n
Nmn_preset preset_bottom preset vss vss nmos_lvt nfin=8 l=42n

* wire loads
Cw_bias_n bias_n vss {cwire}
Cw_ref_drain ref_drain vss {cwire}
Cw_src_n src_n vss {cwire}
Cw_src_p src_p vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_preset_b preset_b vss {cwire}
Cw_disable disable vss {cwire}
Cw_enable enable vss {cwire}
Cw_gate_up_out gate_up_out vss {cwire}
Cw_uo_mid uo_mid vss {cwire}
Cw_gate_up_dummy gate_up_dummy vss {cwire}
Cw_gate_dn_out gate_dn_out vss {cwire}
Cw_do_mid do_mid vss {cwire}
Cw_gate_dn_dummy gate_dn_dummy vss {cwire}
Cw_bal_tail bal_tail vss {cwire}
Cw_bal_load bal_load vss {cwire}
Cw_comp_mid comp_mid vss {cwire}
Cw_tap_hi tap_hi vss {cwire}
Cw_tap_lo tap_lo vss {cwire}
Cw_hi_tail hi_tail vss {cwire}
Cw_hi_load hi_load vss {cwire}
Cw_hi_out hi_out vss {cwire}
Cw_hi_outb hi_outb vss {cwire}
Cw_lo_tail lo_tail vss {cwire}
Cw_lo_load lo_load vss {cwire}
Cw_lo_out lo_out vss {cwire}
Cw_lo_outb lo_outb vss {cwire}
Cw_preset_top preset_top vss {cwire}
Cw_preset_bottom preset_bottom vss {cwire}
Cw_preset_fast preset_fast vss {cwire}
Cw_sample sample vss {cwire}
Cw_winb winb vss {cwire}
Cw_heldb heldb vss {cwire}
Cw_held held vss {cwire}
Cw_held_mid held_mid vss {cwire}
Cw_held_low held_low vss {cwire}
Cw_held_top held_top vss {cwire}
Cw_commit commit vss {cwire}
Cw_commitb commitb vss {cwire}
Cw_commit_p1 commit_p1 vss {cwire}
Cw_commit_p2 commit_p2 vss {cwire}
Cw_restore restore vss {cwire}
Cw_restoreb restoreb vss {cwire}
Cw_restore_p restore_p vss {cwire}
Cw_carry_in carry_in vss {cwire}
Cw_carry_keep carry_keep vss {cwire}
Cw_carry_nor_p carry_nor_p vss {cwire}
Cw_carryb carryb vss {cwire}
Cw_carry carry vss {cwire}
Cw_skip_in skip_in vss {cwire}
Cw_skip_keep skip_keep vss {cwire}
Cw_skip_nor_p skip_nor_p vss {cwire}
Cw_skipb skipb vss {cwire}
Cw_skip skip vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_either either vss {cwire}
Cw_parked parked vss {cwire}
Cw_enb enb vss {cwire}
Cw_parkedb parkedb vss {cwire}
Cw_hold hold vss {cwire}
.ends cpump
