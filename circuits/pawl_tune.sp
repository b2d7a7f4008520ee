* pawl-tune analog top: every leaf block, wired as the loop
.subckt pawl_tune ref_in clk_out c0 c1 f0 f1 f2 inj_en cp_en preset fast oe icp_trim0 icp_trim1
+ q in_window timeout vc_lo vc_hi vctrl vdd vss

* reference and bias
Xrefrx ref_in refp refn vring vdd vss refrx
Xbias refp sel fbp icp_trim0 icp_trim1 iref itimer vring vdd vss biasgen

* ring with its counter and select window
Xring refp refn sel selb vctrl c0_ring c1_ring f0_ring f1_ring f2_ring fbp fbn vring vdd vss ring
Xdiv fbp sel d7 q vdd vss div8
Xsel fbp fbn refp d7 inj_en itimer sel selb win timeout vdd vss selgen

* detector, pump and filter
* The ring slows as vctrl rises, so the detector's up (ring too slow) drives the pump's sink.
* cp_en enables the pump and holds the detector in reset while low.
Xpfd refp fbp win cp_en timeout up upb dn dnb in_window vdd vss pfd
Xpump dn dnb up upb iref cp_en preset fast win timeout vcp vctrl vc_lo vc_hi vdd vss cpump
Xfilter vcp vctrl vss lfilter

* output, and the band held while the output gate is open
* The logic's reset loads the reset band and drops oe together, while outbuf
* lets a ring cycle or two through before its gate closes.
Xout fbp fbn oe clk_out gate_open vdd vss outbuf
Xhold c0 c1 f0 f1 f2 gate_open c0_ring c1_ring f0_ring f1_ring f2_ring vdd vss bandhold

* fbn dummies for the div8 and pfd inputs on fbp
Nmn_dummy1 fbn_dummy fbn vss vss nmos_lvt nfin=2 l=21n
Nmp_dummy1 fbn_dummy fbn vdd vdd pmos_lvt nfin=2 l=21n
Nmn_dummy2 fbn_dummy fbn vss vss nmos_lvt nfin=2 l=21n
Nmp_dummy2 fbn_dummy fbn vdd vdd pmos_lvt nfin=2 l=21n
Cw_fbn_dummy fbn_dummy vss {cwire}

* wire load of the nets between blocks
Cw_refp refp vss {cwire}
Cw_refn refn vss {cwire}
Cw_iref iref vss {cwire}
Cw_itimer itimer vss {cwire}
Cw_sel sel vss {cwire}
Cw_selb selb vss {cwire}
Cw_fbp fbp vss {cwire}
Cw_fbn fbn vss {cwire}
Cw_d7 d7 vss {cwire}
Cw_win win vss {cwire}
Cw_timeout timeout vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vcp vcp vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_gate_open gate_open vss {cwire}
Cw_c0_ring c0_ring vss {cwire}
Cw_c1_ring c1_ring vss {cwire}
Cw_f0_ring f0_ring vss {cwire}
Cw_f1_ring f1_ring vss {cwire}
Cw_f2_ring f2_ring vss {cwire}
.ends pawl_tune
