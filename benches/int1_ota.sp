OTA1 drawn: DC gain and output CM

.param vcmi=0.2 vcmo=0.26
Vdda vdda 0 {vdd}
Vcmo vcmo_s 0 {vcmo}
Rcmo vcmo_s vcmo 10
Vp1 p1_s 0 0
Rp1 p1_s p1 50
Vp2 p2_s 0 {vddd}
Rp2 p2_s p2 50
Vac acin 0 dc 0 ac 1

* bias current out of the reference diode
* The bias cell's cascoded sink is not drawn, so 10 uA with 10 Mohm across stands in for it.
Iib ib 0 10u
Rib ib 0 10Meg

Xdut inp inn outp outn vcmo p1 p2 ib vdda 0 ota1
Clp outp 0 7p
Cln outn 0 7p

* DC-only differential loop and CMFB servo
Bfb fbx 0 V = -(v(outp)-v(outn))
Rfb fbx fb 1G
Cfb fb 0 1
Binp inp 0 V = {vcmi} + 0.5*v(fb) + 0.5*v(acin)
Binn inn 0 V = {vcmi} - 0.5*v(fb) - 0.5*v(acin)
Ecm vch 0 outp 0 0.5
Ecmx vcs vch outn 0 0.5
Lsv xdut.vc vcs 1Meg

.options rshunt=1e11
.nodeset v(outp)=0.26 v(outn)=0.26 v(xdut.vc)=0.26

.control
op
let cm_err_mv = 1000*abs(0.5*(v(outp)+v(outn)) - v(vcmo))
echo "cm_err_mv = $&cm_err_mv"

* the sweep starts far below the dominant pole, so its first point is the DC gain
ac dec 10 10 100Meg
let gain = db((v(outp)-v(outn))/v(acin))
let dc_gain_db = gain[0]
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
