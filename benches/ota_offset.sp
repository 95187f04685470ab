OTA1 and OTA2 offset under mismatch

.param vcmi=0.2 vcmo=0.26 kfb=100
Vdd vdda 0 {vdd}
Vcmo vcmo 0 {vcmo}
* charge-transfer phase held
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Iibias vdda ibias 10u
XB ibias ib1 ib2 vdda 0 bias

* A DC-only loop of gain kfb = 100 through 1 G ohm into 1 F closes in .op, so the input
* that zeroes the output is the offset within 0.01 %. VC has no DC path through the CMFB
* capacitors, so 1 MH ties it to the output CM.
* OTA1 (IB1 = 10 uA)
X1 inp1 inn1 outp1 outn1 vcmo p1 p2 ib1 vdda 0 ota1
Bfb1 fbx1 0 V = -{kfb}*(v(outp1)-v(outn1))
Rfb1 fbx1 fb1 1G
Cfb1 fb1 0 1
Binp1 inp1 0 V = {vcmi} + 0.5*v(fb1)
Binn1 inn1 0 V = {vcmi} - 0.5*v(fb1)
Ecm1 vch1 0 outp1 0 0.5
Ecm1x vcs1 vch1 outn1 0 0.5
Lsv1 x1.vc vcs1 1Meg

* OTA2 (IB2 = 2.5 uA)
X2 inp2 inn2 outp2 outn2 vcmo p1 p2 ib2 vdda 0 ota2
Bfb2 fbx2 0 V = -{kfb}*(v(outp2)-v(outn2))
Rfb2 fbx2 fb2 1G
Cfb2 fb2 0 1
Binp2 inp2 0 V = {vcmi} + 0.5*v(fb2)
Binn2 inn2 0 V = {vcmi} - 0.5*v(fb2)
Ecm2 vch2 0 outp2 0 0.5
Ecm2x vcs2 vch2 outn2 0 0.5
Lsv2 x2.vc vcs2 1Meg

* 1e11 ohm from every node to ground (ngspice rshunt), as in the ota1_ac bench: without it the
* .op can fail and fall back silently to a transient op; 1 % of the loop's 1 G ohm, idle in .op
.options rshunt=1e11
* starting guesses for the operating point (outputs at VCMO, VC at VCMO)
.nodeset v(outp1)=0.26 v(outn1)=0.26 v(x1.vc)=0.26 v(outp2)=0.26 v(outn2)=0.26 v(x2.vc)=0.26

.control
op
let ota1_offset_mv = 1000*(v(inp1)-v(inn1))
let ota2_offset_mv = 1000*(v(inp2)-v(inn2))
echo "ota1_offset_mv = $&ota1_offset_mv"
echo "ota2_offset_mv = $&ota2_offset_mv"
* output CM off VCMO, signed
let ota1_cm_err_mv = 1000*(0.5*(v(outp1)+v(outn1)) - v(vcmo))
let ota2_cm_err_mv = 1000*(0.5*(v(outp2)+v(outn2)) - v(vcmo))
echo "ota1_cm_err_mv = $&ota1_cm_err_mv"
echo "ota2_cm_err_mv = $&ota2_cm_err_mv"
.endc
.end
