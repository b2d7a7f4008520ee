* Split MOS-capacitor load of one ring node
.subckt varload x vctrl f0 f1 f2 vdd vss

* fine segments
* A high bit parks the segment's source and drain above the node, so its channel never forms and only the overlap is left.
* The long channel keeps that overlap near a tenth of the segment's value when on.
Nfine0 f0 x f0 vss nmos_lvt nfin=2 l=210n
Nfine1 f1 x f1 vss nmos_lvt nfin=4 l=210n
Nfine2 f2 x f2 vss nmos_lvt nfin=8 l=210n

* tuned part
* Both devices invert while the node sits a threshold below vctrl, so the load grows with vctrl and the ring slows down.
* The pMOS device turns on earlier than the nMOS one at tt and ss, which softens the turn-on at the low end of the range.
Ntune_n x vctrl x vss nmos_lvt nfin=30 l=21n
Ntune_p vctrl x vctrl vdd pmos_lvt nfin=30 l=21n
.ends varload
