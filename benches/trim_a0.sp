caps1 capacitances and OTA1 A0 of one sample

.param vcmi=0.2 vcmo=0.26
Vcmo vcmo 0 {vcmo}
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Vac acin 0 dc 0 ac 1
Vib2 ib2 0 {vdd}
VddA vdda 0 {vdd}

* bias as on the chip's pin
Iibias vdda ibias 10u
Ribias vdda ibias 1Meg
Xbias ibias ib1 ib2 vdda 0 bias

* ota1 open loop, 7 pF a side as in ota1_ac
Xota inp inn outp outn vcmo p1 p2 ib1 vdda 0 ota1
CLp outp 0 7p
CLn outn 0 7p
Bfb fbx 0 V = -(v(outp)-v(outn))
Rfb fbx fb 1G
Cfb fb 0 1
Binp inp 0 V = {vcmi} + 0.5*v(fb) + 0.5*v(acin)
Binn inn 0 V = {vcmi} - 0.5*v(fb) - 0.5*v(acin)
Ecm vch 0 outp 0 0.5
Ecmx vcs vch outn 0 0.5
Lsv xota.vc vcs 1Meg

* caps1 alone: only its capacitances are read
Xcaps topp topn sbp sbn rap rbp ran rbn tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 cat cab cbt cbb 0 caps1

* rshunt gives the capacitor-only nodes a DC path; noopiter as in ota1_ac (slow_cold)
.options rshunt=1e11 noopiter
.nodeset v(outp)=0.26 v(outn)=0.26 v(xota.vc)=0.26

.control
op
let cm_err_mv = 1000*abs(0.5*(v(outp)+v(outn)) - v(vcmo))
echo "cm_err_mv = $&cm_err_mv"
* mim reads
ac dec 5 10 100
let a0 = mag((v(outp)-v(outn))/v(acin))
let a0_lin = a0[0]
let a0_db = db(a0_lin)
echo "a0_lin = $&a0_lin"
echo "a0_db = $&a0_db"
.endc
.end
