* behavioural tri-state pfd with window detector

.subckt pfd ref fb win en timeout up upb dn dnb in_window vdd vss
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=3p fall_delay=3p ic=0)
.model gate_and d_and(rise_delay=3p fall_delay=3p)
.model gate_or d_or(rise_delay=3p fall_delay=3p)
.model reset_and d_and(rise_delay=12p fall_delay=3p)
.model skew d_buffer(rise_delay=5p fall_delay=5p)
.model high d_pullup(load=1f)

Ain [ref fb win en timeout] [ref_d fb_d win_d en_d timeout_d] to_logic
Ahigh one high

* input gates, matched
* ref goes through win as well. With a dummy gate tied high instead, a
* reference edge that misses the window leaves up set for a whole period, and
* the pump then kicks vctrl the wrong way as soon as it is enabled.
Agate_fb [fb_d win_d] fb_gated gate_and
Agate_ref [ref_d win_d] ref_gated gate_and

* up and dn with delayed reset, also held in reset while en is low or on the select time-out
Aup one ref_gated null reset up_d upb_d flop
Adn one fb_gated null reset dn_d dnb_d flop
Aboth [up_d dn_d] both reset_and
Areset [both timeout_d ~en_d] reset gate_or

* window detector
Adelay_ref ref_gated ref_late skew
Adelay_fb fb_gated fb_late skew
Aref_side fb_gated ref_late null null fb_early fb_early_n flop
Afb_side ref_gated fb_late null null ref_early ref_early_n flop
Awindow [fb_early ref_early] window_d gate_and

Aout [up_d upb_d dn_d dnb_d window_d] [up upb dn dnb in_window] to_level
.ends pfd
