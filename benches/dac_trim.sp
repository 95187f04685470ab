int1 DAC sign and reference charge against the trim code
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n nrst=1 nclk={nrst}
.param dv=1 t4=1 t3=0 t2=0 t1=0 t0=0
.csparam tclk={tclk} nrst={nrst}
.include $ROOT/benches/int1_drive.inc

Vinp inp_s 0 0.25
Rinp inp_s inp 100
Cinp inp 0 2p
Vinn inn_s 0 0.25
Rinn inn_s inn 100
Cinn inn 0 2p
Vd d 0 {vddd*(dv+1)/2}
Vdb db 0 {vddd*(1-dv)/2}
Vt4 tr4 0 {vddd*t4}
Vt3 tr3 0 {vddd*t3}
Vt2 tr2 0 {vddd*t2}
Vt1 tr1 0 {vddd*t1}
Vt0 tr0 0 {vddd*t0}

Xint1 inp inn y1p y1n sbp sbn vcmi vcmo vrefp vrefn ib1 p1 p1e p1s p1x p2 p2d mira mirb mirae
+ mirbe rst d db tr4 tr3 tr2 tr1 tr0 vdda vddd 0 int1
Xint2 y1p y1n y2p y2n vcmi vcmo ib2 p1 p1e p2 mira mirb mirae mirbe rst vdda 0 int2
Xadd sbp sbn y1p y1n y2p y2n sump sumn vcmi p1 p2 0 adder
.save v(y1p) v(y1n)

.control
* y1 before and after the held P2 of the first cycle after reset, v = +1 at codes 16, 0, 31,
* then v = -1 at code 16
* z is taken at the end of the release cycle's P1, while the reset still holds Ci, because
* the first cycle's start-up transient is still decaying at the end of its P2.
let tz = (nrst + 0.5) * tclk - 5n
let tend = (nrst + 0.5) * tclk + 150n
let ty = tend - 5n
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
meas tran z16 find y at=$&tz
meas tran y16 find y at=$&ty
alterparam t4=0
reset
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
meas tran z0 find y at=$&tz
meas tran y0 find y at=$&ty
alterparam t4=1
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
meas tran z31 find y at=$&tz
meas tran y31 find y at=$&ty
alterparam t3=0
alterparam t2=0
alterparam t1=0
alterparam t0=0
alterparam dv=-1
reset
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
meas tran zm find y at=$&tz
meas tran ym find y at=$&ty

* reference charge against code 16
let g16 = tran1.y16 - tran1.z16
let g0 = tran2.y0 - tran2.z0
let g31 = tran3.y31 - tran3.z31
let trim_lo_pct = 100 * (g0/g16 - 1)
let trim_hi_pct = 100 * (g31/g16 - 1)
let trim_lsb_pct = (trim_hi_pct - trim_lo_pct) / 31
let y1_code16_fs = g16 / 0.2
echo "trim_lo_pct = $&trim_lo_pct"
echo "trim_hi_pct = $&trim_hi_pct"
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "y1_code16_fs = $&y1_code16_fs"

* truth table
let gm = ym - zm
let dac_sign_ok = 0
if g16 > 0
  if gm < 0
    let dac_sign_ok = 1
  end
end
echo "dac_sign_ok = $&dac_sign_ok"
.endc
.end
