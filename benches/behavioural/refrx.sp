* behavioural reference receiver

.subckt refrx ref_in refp refn vdd vss
Cin ref_in vss 2f
Brefp refp vss V = {vdd}*0.5*(1+tanh((v(ref_in)-{vdd/2})/100m))
Brefn refn vss V = {vdd} - v(refp)
.ends refrx
