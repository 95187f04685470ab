dsm whole-modulator run on a chopped DC input

.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/dsm.spice
.param tclk=195.3125n xfs=0.5 nrst=16
.csparam tclk=195.3125n nrst=16

* supplies, references through 10 ohm with 2 pF of pin and pad
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmi vcmi_s 0 0.20
Rcmi vcmi_s vcmi 10
Ccmi vcmi 0 2p
Vcmo vcmo_s 0 0.26
Rcmo vcmo_s vcmo 10
Ccmo vcmo 0 2p
Vrp vrefp_s 0 0.95
Rrp vrefp_s vrefp 10
Crp vrefp 0 2p
Vrn vrefn_s 0 0.15
Rrn vrefn_s vrefn 10
Crn vrefn 0 2p

* input: chopped DC of xfs full scale at CM 0.25 V
Vinp inp_s 0 {0.25 + 0.1*xfs}
Rinp inp_s inp 100
Cinp inp 0 2p
Vinn inn_s 0 {0.25 - 0.1*xfs}
Rinn inn_s inn 100
Cinn inn 0 2p

* bias current, measured at the pin
Iib 0 ibias_s 10u
Rib ibias_s 0 1Meg
Vibm ibias_s ibias 0
Cibias ibias 0 1p

* clock and reset through 50 ohm into 1 pF of pin and pad
* wholerun.py lists the CLK edges as a PWL in place of this PULSE (see there)
Vclk clk_s 0 PULSE(0 {vddd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Rclk clk_s clk 50
Cclk clk 0 1p
* RST_N rises a quarter cycle before the CLK rise that ends reset cycle nrst, and clkgen
* takes the release at the next P1 fall.
Vrst rst_s 0 PWL(0 0 {nrst*tclk - 0.25*tclk} 0 {nrst*tclk - 0.25*tclk + 0.2n} {vddd})
Rrst rst_s rst_n 50
Crst rst_n 0 1p

Xdut vdda vddd 0 inp inn vcmi vcmo vrefp vrefn ibias clk rst_n vddd 0 0 0 0 out chop dsm

* defined start (uic): SC CMFB sense nodes at VCMO (they have no DC path), the OTAs at their
* operating point
.ic v(xdut.xint1.xota.vc)=0.26 v(xdut.xint2.xota.vc)=0.26
.ic v(vcmi)=0.20 v(vcmo)=0.26 v(vrefp)=0.95 v(vrefn)=0.15 v(inp)={0.25 + 0.1*xfs} v(inn)={0.25 - 0.1*xfs}
.ic v(xdut.y1p)=0.26 v(xdut.y1n)=0.26 v(xdut.y2p)=0.26 v(xdut.y2n)=0.26
.ic v(xdut.xint1.vgp)=0.2 v(xdut.xint1.vgn)=0.2 v(xdut.xint2.vgp)=0.2 v(xdut.xint2.vgn)=0.2
* Trap at reltol 1e-3 on purpose: over 40 cycles it gave the same bits and y peaks as gear at
* reltol 1e-4; gear at 1e-3 departed from them after 25 cycles and took half again as long.
* xmu = 0.4 damps trap's point-to-point ringing, which stopped a 274-cycle run at tt.
.options acct reltol=1e-3 method=trap xmu=0.4
.save v(out) v(chop) i(vdda) i(vibm) v(ibias) v(vdda) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
let tw0 = nrst*tclk
let tw1 = tw0 + 258*tclk
let tstop = tw1 + 0.2*tclk
tran 195.3125n $&tstop 0.146484375u uic
rusage all
meas tran ivdda avg i(vdda) from=$&tw0 to=$&tw1
meas tran iib avg i(vibm) from=$&tw0 to=$&tw1
meas tran vib avg v(ibias) from=$&tw0 to=$&tw1
meas tran vdd1 avg v(vdda) from=$&tw0 to=$&tw1
let analog_power_mw = (-ivdda * vdd1 + iib * vib) * 1e3
let ibias_ua = iib * 1e6
echo "analog_power_mw = $&analog_power_mw"
echo "ibias_ua = $&ibias_ua"

* output CMs at the window start, y peaks over the window
let tstart = tw0 + 0.75*tclk
let y1cm = (v(xdut.y1p) + v(xdut.y1n)) / 2
let y2cm = (v(xdut.y2p) + v(xdut.y2n)) / 2
let y1d = abs(v(xdut.y1p) - v(xdut.y1n)) / 0.2
let y2d = abs(v(xdut.y2p) - v(xdut.y2n)) / 0.2
meas tran y1_cm_start_v find y1cm at=$&tstart
meas tran y2_cm_start_v find y2cm at=$&tstart
meas tran y1_peak_fs max y1d from=$&tw0 to=$&tw1
meas tran y2_peak_fs max y2d from=$&tw0 to=$&tw1

linearize v(out) v(chop)
wrdata bits.txt v(out) v(chop)
.endc
.end
