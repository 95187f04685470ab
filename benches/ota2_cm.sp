OTA2 common-mode loop gain

.param vcmi=0.2 vcmo=0.26 kfb=1

* supplies and pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmo vcmo_s 0 {vcmo}
Rcmo vcmo_s vcmo 10
Ccmo vcmo 0 2p
Vcmi vcmi_s 0 {vcmi}
Rcmi vcmi_s vcmi 10
Ccmi vcmi 0 2p
Iib 0 ibias 10u
Rib ibias 0 1Meg
Cib ibias 0 1p
Xb ibias vdda ib2 vdda 0 bias

* int2 in its charge-transfer phase: P2 high, mirror in orientation A
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Vy1 y1 0 {vcmo}
Xfr y1 y1 vcmi topp topn vgp vgn sbp sbn p1 p1 p2 0 front2
Xcp topp topn sbp sbn cat cab cbt cbb 0 caps2
Xmr vgp vgn outp outn cat cab cbt cbb p2 p1 p2 p1 p1 0 mirror2
Xota vgp vgn outp outn vcmo p1 p2 ib2 vdda 0 vc vcg ota2_cmprobe

* next stage on y2: the adder in reset, the comparator held in reset
Xad vcmi vcmi y1 y1 outp outn sump sumn vcmi p1 p2 0 adder
Xcmp sump sumn 0 0 0 out d db vdda vddd 0 comp

* CM loop broken between VC and MC1's gate
Vinj vcg vc dc 0 ac 0
Iinj 0 vcg dc 0 ac 0

* DC-only servos: a 1 G ohm into 1 F loop sets the differential output through 10 M ohm on
* the virtual grounds; VC has no DC path through the CMFB capacitors, so 1 MH ties it to the
* output CM. Both are idle at the CM crossover.
Bfb fbx 0 V = -{kfb}*(v(outp)-v(outn))
Rfb fbx fb 1G
Cfb fb 0 1
Bvgp vgpd 0 V = {vcmi} + 0.5*v(fb)
Bvgn vgnd 0 V = {vcmi} - 0.5*v(fb)
Rgp vgp vgpd 10Meg
Rgn vgn vgnd 10Meg
Ecm cmh 0 outp 0 0.5
Ecmx cms cmh outn 0 0.5
Lsv vc cms 1Meg

.options rshunt=1e11
.nodeset v(outp)=0.26 v(outn)=0.26 v(vc)=0.26 v(vgp)=0.2 v(vgn)=0.2

.control
op
let cm_out_v = 0.5*(v(outp)+v(outn))
echo "cm_loop_out_v = $&cm_out_v"

* voltage injection, then current injection
alter @vinj[acmag] = 1
ac dec 40 10k 1G
wrdata cm_voltage.txt v(vc) v(vcg)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10k 1G
wrdata cm_current.txt i(vinj)
.endc
.end
