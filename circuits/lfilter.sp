* lfilter: passive loop filter, ripple cap, series R and main cap
* Most of the ripple capacitance, 40 fF, is cpump's sampling capacitor.
* 470 fF on vctrl keeps the tracking bandwidth under fref/10 at tt and ff, as the matched pump's
* fast switches give it a high small-signal gain.

.subckt lfilter vcp vctrl vss params: r_filter=5k c_ripple=10f c_main=470f
Cripple vcp vss {c_ripple*cscale}
Rfilter vcp vctrl {r_filter*rscale}
Cmain vctrl vss {c_main*cscale}
.ends lfilter
