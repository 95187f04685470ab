OTA2 open-loop and loop gain

.param vcmi=0.2 vcmo=0.26 vt=0.2 kfb=1
Vcmo vcmo 0 {vcmo}
* charge-transfer phase held
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Vac acin 0 dc 0 ac 1
Vib1 ib1 0 {vdd}


Vta tga 0 0
Vtl tgl 0 {-vt}
Vth tgh 0 {vt}
VddA vdda_a 0 {vdd}
VddL vdda_l 0 {vdd}
VddH vdda_h 0 {vdd}
VddF vdda_f 0 {vdd}
* The DC-only loop (1 G ohm into 1 F) holds the outputs in .op and is frozen in .ac. VC has
* no DC path through the CMFB capacitors, so 1 MH ties it to the output CM it settles to.
* open-loop instance A
Iibiasa vdda_a ibiasa 10u
XBa ibiasa ib1 iba vdda_a 0 bias
XA inpa inna outpa outna vcmo p1 p2 iba vdda_a 0 ota2
CLpa outpa 0 1.5p
CLna outna 0 1.5p
Bfba fbxa 0 V = -{kfb}*(v(outpa)-v(outna)-v(tga))
Rfba fbxa fba 1G
Cfba fba 0 1
Binpa inpa 0 V = {vcmi} + 0.5*v(fba) + 0.5*v(acin)
Binna inna 0 V = {vcmi} - 0.5*v(fba) - 0.5*v(acin)
Ecma vcha 0 outpa 0 0.5
Ecmax vcsa vcha outna 0 0.5
Lsva xa.vc vcsa 1Meg
* open-loop instance L
Iibiasl vdda_l ibiasl 10u
XBl ibiasl ib1 ibl vdda_l 0 bias
XL inpl innl outpl outnl vcmo p1 p2 ibl vdda_l 0 ota2
CLpl outpl 0 1.5p
CLnl outnl 0 1.5p
Bfbl fbxl 0 V = -{kfb}*(v(outpl)-v(outnl)-v(tgl))
Rfbl fbxl fbl 1G
Cfbl fbl 0 1
Binpl inpl 0 V = {vcmi} + 0.5*v(fbl) + 0.5*v(acin)
Binnl innl 0 V = {vcmi} - 0.5*v(fbl) - 0.5*v(acin)
Ecml vchl 0 outpl 0 0.5
Ecmlx vcsl vchl outnl 0 0.5
Lsvl xl.vc vcsl 1Meg
* open-loop instance H
Iibiash vdda_h ibiash 10u
XBh ibiash ib1 ibh vdda_h 0 bias
XH inph innh outph outnh vcmo p1 p2 ibh vdda_h 0 ota2
CLph outph 0 1.5p
CLnh outnh 0 1.5p
Bfbh fbxh 0 V = -{kfb}*(v(outph)-v(outnh)-v(tgh))
Rfbh fbxh fbh 1G
Cfbh fbh 0 1
Binph inph 0 V = {vcmi} + 0.5*v(fbh) + 0.5*v(acin)
Binnh innh 0 V = {vcmi} - 0.5*v(fbh) - 0.5*v(acin)
Ecmh vchh 0 outph 0 0.5
Ecmhx vcsh vchh outnh 0 0.5
Lsvh xh.vc vcsh 1Meg

* closed-loop instance: int2 in its charge-transfer phase (P2 high, mirror in orientation A),
* built from its real cells, loop broken at the OTA gates
Iibf vdda_f ibiasf 10u
Xbf ibiasf ib1 ibf vdda_f 0 bias
XF inpf innf outpf outnf vcmo p1 p2 ibf vdda_f 0 ota2
Vcmi vcmi 0 {vcmi}
Vy1 y1 0 0.26
Vhi hi 0 {vddd}
Xfrf y1 y1 vcmi topp topn vgp vgn sbp sbn p1 p1 hi 0 front2
Xcpf topp topn sbp sbn cat cab cbt cbb 0 caps2
Xmrf vgp vgn outpf outnf cat cab cbt cbb hi p1 hi p1 p1 0 mirror2
* next stage on y2: the adder's y2 branches (idle in P2)
Xadf vcmi vcmi y1 y1 outpf outnf sump sumn vcmi p1 hi 0 adder
Bff fbxf 0 V = -{kfb}*(v(outpf)-v(outnf))
Rff fbxf fbf 1G
Cff fbf 0 1
Bvgp vgpd 0 V = {vcmi} + 0.5*v(fbf)
Bvgn vgnd 0 V = {vcmi} - 0.5*v(fbf)
Lgp vgp vgpd 1Meg
Lgn vgn vgnd 1Meg
Binpf inpf 0 V = v(vgp) + 0.5*v(acin)
Binnf innf 0 V = v(vgn) - 0.5*v(acin)
Ecmf vchf 0 outpf 0 0.5
Ecmfx vcsf vchf outnf 0 0.5
Lsvf xf.vc vcsf 1Meg

* slew instance: the same OTA in a capacitor-only integrator loop, the Cs2 plates stepped by
* +-0.5 V at 20 ns (only in .tran), 0.125 V a side at the outputs
Iibs vdda_s ibiass 10u
VddS vdda_s 0 {vdd}
Xbs ibiass ib1 ibs vdda_s 0 bias
XS vgsp vgsn outps outns vcmo p1 p2 ibs vdda_s 0 ota2
CIsp outps vgsn 2p
CIsn outns vgsp 2p
CSsp vgsp ssp 0.5p
CSsn vgsn ssn 0.5p
CPsp vgsp 0 0.1p
CPsn vgsn 0 0.1p
CLsp outps 0 1p
CLsn outns 0 1p
Vssp ssp 0 dc 0 pwl(0 0 20n 0 20.5n 0.5)
Vssn ssn 0 dc 0 pwl(0 0 20n 0 20.5n -0.5)
Bfs fbxs 0 V = -{kfb}*(v(outps)-v(outns))
Rfs fbxs fbs 1G
Cfs fbs 0 1
Bvsp vgspd 0 V = {vcmi} + 0.5*v(fbs)
Bvsn vgsnd 0 V = {vcmi} - 0.5*v(fbs)
Lsp vgsp vgspd 1Meg
Lsn vgsn vgsnd 1Meg
Ecms vchs 0 outps 0 0.5
Ecmsx vcss vchs outns 0 0.5
Lsvs xs.vc vcss 1Meg

* 1e11 ohm from every node to ground (ngspice rshunt): without it the .op can fail at single
* corners and fall back silently to a transient op with wrong values; 100 G ohm is idle at every
* measured frequency and 1 % of the DC-only loop's 1 G ohm
* noopiter: gmin stepping first. Once the CMFB amplifier's current was raised, the plain first
* iteration and both gmin steppings failed at tt and only source stepping converged (50 s).
.options rshunt=1e11 noopiter
* starting guesses for the operating point (outputs at their targets, VC at VCMO)
.nodeset v(outpa)=0.26 v(outna)=0.26 v(xa.vc)=0.26 v(outpl)=0.16 v(outnl)=0.36 v(xl.vc)=0.26
.nodeset v(outph)=0.36 v(outnh)=0.16 v(xh.vc)=0.26 v(outpf)=0.26 v(outnf)=0.26 v(xf.vc)=0.26
.nodeset v(outps)=0.26 v(outns)=0.26 v(xs.vc)=0.26 v(vgp)=0.2 v(vgn)=0.2

.control
op
let cm_out_v = 0.5*(v(outpa)+v(outna))
let cm_err_mv = 1000*abs(cm_out_v - v(vcmo))
let vctrl_v = v(xa.vc)
* OTA2 power: its VDDA current (reference diode included) plus IB2's share (2.5 of 12.5 uA) of the IBIAS power
let power_mw = 1000*v(vdda_a)*(-i(VddA) + 10u*2.5/12.5)
echo "cm_out_v = $&cm_out_v"
echo "cm_err_mv = $&cm_err_mv"
echo "vctrl_v = $&vctrl_v"
echo "power_mw = $&power_mw"
ac dec 20 10 1G
let fmhz = frequency/1e6
let dba = db((v(outpa)-v(outna))/v(acin))
let dbl = db((v(outpl)-v(outnl))/v(acin))
let dbh = db((v(outph)-v(outnh))/v(acin))
let t = -(v(vgp)-v(vgn))/(v(inpf)-v(innf))
let tdb = db(t)
let tph = 180/pi*cph(t)
* phase margin folded into -180..180 deg (cph may be a turn off)
let pmv = 180 + tph
let pmv = pmv - 360*floor((pmv+180)/360)
* the sweep starts at 10 Hz, far below the dominant pole: its first point is the DC gain
let dc_gain_db = dba[0]
let a0_lo_db = dbl[0]
let a0_hi_db = dbh[0]
echo "dc_gain_db = $&dc_gain_db"
echo "a0_lo_db = $&a0_lo_db"
echo "a0_hi_db = $&a0_hi_db"
meas ac gbw_mhz find fmhz when dba=0
meas ac pm_deg find pmv when tdb=0
* for the slew run the 1 MH servo inductors are cut to 1 H (1 MH stalls the transient solver);
* 1 H is 60 M ohm or more above 10 MHz, far above the node capacitances, so over 120 ns they
* carry no signal; the run starts from the operating point above
alter lsva = 1
alter lsvl = 1
alter lsvh = 1
alter lsvf = 1
alter lgp = 1
alter lgn = 1
alter lsvs = 1
alter lsp = 1
alter lsn = 1
tran 0.1n 120n
let dvp = deriv(v(outps))
let dvn = deriv(v(outns))
let slew_vus = 1e-6*min(vecmax(dvp), -vecmin(dvn))
echo "slew_vus = $&slew_vus"
.endc
.end
