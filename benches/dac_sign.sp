int1 DAC sign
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
* y1 before and after the held P2 of the first cycle after reset, for v = +1 then v = -1
* z is taken at the end of the release cycle's P1, while the reset still holds Ci, because
* the first cycle's start-up transient is still decaying at the end of its P2.
let tz = (nrst + 0.5) * tclk - 5n
let tend = (nrst + 0.5) * tclk + 150n
let ty = tend - 5n
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
meas tran zp find y at=$&tz
meas tran yp find y at=$&ty
alterparam dv=-1
reset
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
meas tran zm find y at=$&tz
meas tran ym find y at=$&ty

* truth table
let gp = tran1.yp - tran1.zp
let gm = ym - zm
let dac_sign_ok = 0
if gp > 0
  if gm < 0
    let dac_sign_ok = 1
  end
end
echo "dac_sign_ok = $&dac_sign_ok"
.endc
.end
