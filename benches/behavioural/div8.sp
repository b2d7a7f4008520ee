* behavioural divide-by-8 with restart

.subckt div8 ck rst d7 q vdd vss
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p)
.model flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=3p fall_delay=3p ic=0)
.model gate_and d_and(rise_delay=3p fall_delay=3p)
.model gate_xor d_xor(rise_delay=3p fall_delay=3p)

Ain [ck rst] [ck_d rst_d] to_logic

* counter held at zero by rst
Abit0 bit0_n ck_d null rst_d bit0 bit0_n flop
Acarry [bit0 bit1] carry gate_and
Anext1 [bit1 bit0] next1 gate_xor
Anext2 [bit2 carry] next2 gate_xor
Abit1 next1 ck_d null rst_d bit1 bit1_n flop
Abit2 next2 ck_d null rst_d bit2 bit2_n flop

* d7 registered so that it cannot glitch on the 3 to 4 carry
Asix [~bit0 bit1 bit2] six gate_and
Aseven six ck_d null rst_d seven seven_n flop

Aout [seven bit2] [d7 q] to_level
.ends div8
