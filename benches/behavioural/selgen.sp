* behavioural injection select

.subckt selgen fbp fbn refp d7 inj_en iref sel selb win timeout vdd vss
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=3p fall_delay=3p ic=0)
.model gate_and d_and(rise_delay=3p fall_delay=3p)
.model gate_or d_or(rise_delay=3p fall_delay=3p)
* The delays are inertial, so a select shorter than the rise delay never reaches the output.
.model timer d_buffer(rise_delay=3.3n fall_delay=5p)
* comparison limit, 0.4 of a 1.6 ns reference period; the circuit times it on
* iref, which this model leaves unused
.model void_timer d_buffer(rise_delay=640p fall_delay=5p)

Ain [fbp fbn refp d7 inj_en] [fb_d fbn_d ref_d d7_d inj_d] to_logic

* enable retimed to fb rising
Aretime1 inj_d fb_d null null enable_early enable_early_n flop
Aretime2 enable_early fb_d null null enable enable_n flop

* armed by enable with ref high, started by the first window
Aarm_hold [ref_d armed] arm_hold gate_or
Aarmed [enable arm_hold] armed gate_and
Astart_hold [sel_d started] start_hold gate_or
Astarted [armed start_hold] started gate_and

* first window, qualified on fb rising
Afirst_d [armed ~started ~ref_d] first_d gate_and
Afirst first_d fb_d null null first first_n flop

* set on fb falling with ref low
Alater [started d7_d] later gate_and
Adue [first later] due gate_or
Aset [due ~ref_d] set gate_and
Asel set fbn_d null clear sel_d selb_d flop

* clear once fb and ref are both high, or on the time-out
Atimer sel_d timeout_d timer
Aboth [fb_d ref_d] both gate_and
Aend [both timeout_d] end gate_or
Aclear [sel_d end] clear gate_and

* timeout to the pfd and pump, the comparison limit or the select time-out
Avoid sel_d void_d void_timer
Alimits [timeout_d void_d] limits_d gate_or

Aout [sel_d selb_d sel_d limits_d] [sel selb win timeout] to_level
.ends selgen
