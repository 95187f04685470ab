OTA1 common-mode loop gain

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
Vrp vrefp_s 0 0.95
Rrp vrefp_s vrefp 10
Crp vrefp 0 2p
Vrn vrefn_s 0 0.15
Rrn vrefn_s vrefn 10
Crn vrefn 0 2p
Vin pin_s 0 0.25
Rinp pin_s inp 100
Cinp inp 0 2p
Rinn pin_s inn 100
Cinn inn 0 2p
Iib 0 ibias 10u
Rib ibias 0 1Meg
Cib ibias 0 1p
Xb ibias ib1 vdda vdda 0 bias

* int1 in its charge-transfer phase: P2 and P2D high, mirror in orientation A, D = 1, code 16
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Xfr inp inn vcmi vrefp vrefn topp topn vgp vgn sbp sbn rap rbp ran rbn tp0 tp1 tp2 tp3 tp4
+ tn0 tn1 tn2 tn3 tn4 p1 p1 p1 p1 p2 p2 p2 p1 p2 p1 p1 p1 p1 vddd 0 front1
Xcp topp topn sbp sbn rap rbp ran rbn tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 cat cab cbt cbb 0 caps1
Xmr vgp vgn outp outn cat cab cbt cbb p2 p1 p2 p1 p1 0 mirror1
Xota vgp vgn outp outn vcmo p1 p2 ib1 vdda 0 vc vcg ota1_cmprobe

* next stage on y1: int2's sampling switches and caps, the adder (both idle in P2)
Xfr2 outp outn vcmi top2p top2n vg2p vg2n sb2p sb2n p1 p1 p2 0 front2
Xcp2 top2p top2n sb2p sb2n c2at c2ab c2bt c2bb 0 caps2
Rvg2p vg2p vcmi 10Meg
Rvg2n vg2n vcmi 10Meg
Xad sbp sbn outp outn vcmi vcmi sump sumn vcmi p1 p2 0 adder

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

* gmin stepping first, as in ota1_ac (the slow_cold operating point on the extraction)
.options rshunt=1e11 noopiter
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
