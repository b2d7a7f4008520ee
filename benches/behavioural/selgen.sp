* behavioural injection select

.subckt selgen fbp fbn refp d7 inj_en sel selb win vdd vss
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=3p fall_delay=3p ic=0)
.model gate_and d_and(rise_delay=3p fall_delay=3p)
.model gate_or d_or(rise_delay=3p fall_delay=3p)
.model timeout d_buffer(rise_delay=60p fall_delay=60p)

Ain [fbp fbn refp d7 inj_en] [fb_d fbn_d ref_d d7_d inj_d] to_logic

* set on fb falling with ref low
Aarm [d7_d inj_d ~ref_d] arm gate_and
Asel arm fbn_d null clear sel_d selb_d flop

* clear once fb and ref are both high
* fb must have been high for 60 ps to time out, so the fb pulse that is still
* high when sel rises cannot clear it early.
Adelay fb_d fb_late timeout
Aeither [ref_d fb_late] either gate_or
Aclear [sel_d fb_d either] clear gate_and

Aout [sel_d selb_d sel_d] [sel selb win] to_level
.ends selgen
