OTA1 PSRR at fs/2

.param vcmi=0.2 vcmo=0.26 kfb=1
Vdd vdda 0 dc {vdd} ac 0
Vcmo vcmo 0 {vcmo}
* charge-transfer phase held
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Vac acin 0 dc 0 ac 1
Vib2 ib2 0 {vdd}
Iibias vdda ibias 10u
XB ibias ib ib2 vdda 0 bias
X1 inp inn outp outn vcmo p1 p2 ib vdda 0 ota1
CLp outp 0 7p
CLn outn 0 7p
* The DC-only loop (1 G ohm into 1 F) holds the outputs in .op, so an offset sample does
* not rail. VC has no DC path through the CMFB capacitors, so 1 MH ties it to the output CM.
Bfb fbx 0 V = -{kfb}*(v(outp)-v(outn))
Rfb fbx fb 1G
Cfb fb 0 1
Binp inp 0 V = {vcmi} + 0.5*v(fb) + 0.5*v(acin)
Binn inn 0 V = {vcmi} - 0.5*v(fb) - 0.5*v(acin)
Ecm vch 0 outp 0 0.5
Ecmx vcs vch outn 0 0.5
Lsv x1.vc vcs 1Meg

* Ad from the input alone, then Ap from VDDA alone
.control
ac lin 1 2.56e6 2.56e6
let gd = mag(v(outp)-v(outn))
let gd0 = gd
alter @vac[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 2.56e6 2.56e6
let gp = mag(v(outp)-v(outn))
let gp0 = gp
let psrr_db = db(ac1.gd0) - db(gp0)
let gain_256_db = db(ac1.gd0)
echo "psrr_db = $&psrr_db"
echo "gain_256_db = $&gain_256_db"
.endc
.end
