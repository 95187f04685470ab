* ota1_psrr: OTA1 differential PSRR at 2.56 MHz (fs/2): supply ripple to differential output against the differential gain
*
* One ota1 (open loop, 7 pF from each output to ground, the integrator's load) fed by its bias
* cell (IBIAS 10 uA pushed in by an ideal source). With mismatch (the sign-off supplies the
* _mismatch model sections and a seed per sample) supply ripple reaches the differential output.
* Two single-point .ac runs at 2.56 MHz on the same circuit and operating point:
*   1) 1 V differential input, no supply ripple:  Ad = vod / vid
*   2) 1 V ripple on VDDA, no input:               Ap = vod / vdda
*   psrr_db = 20 log10 |Ad / Ap|
* Bench-only DC paths (design review DR-5), idle at 2.56 MHz: a DC-only differential loop holds
* the outputs at the operating point (outputs minus target back to the input through a
* 1 G ohm / 1 F low-pass), so an offset sample does not rail; the SC CMFB node VC, which has no
* DC path, is tied to the output CM (what the refresh capacitors converge to) through a 1 MH
* inductor. P2 high, P1 low: refresh capacitors across output and VC as in charge transfer.
* Deterministic: no noise sources, so a seed gives one answer.

.param vcmi=0.2 vcmo=0.26 kfb=1
Vdd vdda 0 dc {vdd} ac 0
Vcmo vcmo 0 {vcmo}
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Vac acin 0 dc 0 ac 1
Vib2 ib2 0 {vdd}
Iibias vdda ibias 10u
XB ibias ib ib2 vdda 0 bias
X1 inp inn outp outn vcmo p1 p2 ib vdda 0 ota1
CLp outp 0 7p
CLn outn 0 7p
Bfb fbx 0 V = -{kfb}*(v(outp)-v(outn))
Rfb fbx fb 1G
Cfb fb 0 1
Binp inp 0 V = {vcmi} + 0.5*v(fb) + 0.5*v(acin)
Binn inn 0 V = {vcmi} - 0.5*v(fb) - 0.5*v(acin)
Ecm vch 0 outp 0 0.5
Ecmx vcs vch outn 0 0.5
Lsv x1.vc vcs 1Meg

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
