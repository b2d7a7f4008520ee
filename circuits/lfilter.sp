* lfilter: passive loop filter, ripple cap, series R and main cap

.subckt lfilter vcp vctrl vss params: r_filter=5k c_ripple=30f c_main=350f
Cripple vcp vss {c_ripple*cscale}
Rfilter vcp vctrl {r_filter*rscale}
Cmain vctrl vss {c_main*cscale}
.ends lfilter
