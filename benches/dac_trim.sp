* dac_trim: int1's reference charge against the trim code, and the DAC's sign (DR-9, DR-12, R2-1)
* int1 with its real loads, ideal phases (int1_phases.inc), zero input (INP = INN = 0.25 V).
* After the 4 reset cycles, cycle 4's P2 moves y1 by a1 v (Cref_eff / 2 pF) FS, with
* a1 = Cs1/Ci1 = 0.5: y1 = +0.5 FS for v = +1 at the nominal code 16. Runs: code 16 with
* v = +1, then v = -1, then codes 0 and 31 with v = +1 (TRIM pins from parameters).
* Printed: trim_lo_pct and trim_hi_pct (reference charge at codes 0 and 31 against code 16, in %:
* about -3.2 and +3.0 by design), trim_lsb_pct (one code step, (hi - lo)/31, 0.2 % by design),
* dac_sign_ok (1 when v = +1 gives y1 > 0 and v = -1 gives y1 < 0, the truth table of DR-9).
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n tp2=1 hold=0
.param dv=1 t4=1 t3=0 t2=0 t1=0 t0=0
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmi vcmi 0 0.20
Vcmo vcmo 0 0.26
Vrp vrefp 0 0.95
Vrn vrefn 0 0.15
Vinp inp 0 0.25
Vinn inn 0 0.25
Vd d 0 {vddd*(dv+1)/2}
Vdb db 0 {vddd*(1-dv)/2}
Vt4 tr4 0 {vddd*t4}
Vt3 tr3 0 {vddd*t3}
Vt2 tr2 0 {vddd*t2}
Vt1 tr1 0 {vddd*t1}
Vt0 tr0 0 {vddd*t0}
Ibias vdda ibias 10u
Xbias ibias ib1 ib2 vdda 0 bias
.include $ROOT/benches/int1_phases.inc
Xint1 inp inn y1p y1n sbp sbn vcmi vcmo vrefp vrefn ib1 p1 p1e p1s p1x p2 p2d mira mirb rst
+ d db tr4 tr3 tr2 tr1 tr0 vdda vddd 0 int1
Xint2 y1p y1n y2p y2n vcmi vcmo ib2 p1 p1e p2 mira mirb rst vdda 0 int2
Xadd sbp sbn y1p y1n y2p y2n sump sumn vcmi p1 p2 0 adder
.save v(y1p) v(y1n)
.control
* y1 at 190 ns of cycle 3 (end of reset: the zero) and of cycle 4
tran 0.1n 0.975u 0.7u 0.5n
let y = v(y1p) - v(y1n)
meas tran z16 find y at=0.7759375u
meas tran y16 find y at=0.97125u
alterparam dv=-1
reset
tran 0.1n 0.975u 0.7u 0.5n
let y = v(y1p) - v(y1n)
meas tran zm find y at=0.7759375u
meas tran ym find y at=0.97125u
alterparam dv=1
alterparam t4=0
reset
tran 0.1n 0.975u 0.7u 0.5n
let y = v(y1p) - v(y1n)
meas tran z0 find y at=0.7759375u
meas tran y0 find y at=0.97125u
alterparam t4=1
alterparam t3=1
alterparam t2=1
alterparam t1=1
alterparam t0=1
reset
tran 0.1n 0.975u 0.7u 0.5n
let y = v(y1p) - v(y1n)
meas tran z31 find y at=0.7759375u
meas tran y31 find y at=0.97125u
let g16 = tran1.y16 - tran1.z16
let gm = tran2.ym - tran2.zm
let g0 = tran3.y0 - tran3.z0
let g31 = y31 - z31
let trim_lo_pct = 100 * (g0/g16 - 1)
let trim_hi_pct = 100 * (g31/g16 - 1)
let trim_lsb_pct = (trim_hi_pct - trim_lo_pct) / 31
let dac_sign_ok = 0
if g16 > 0
  if gm < 0
    let dac_sign_ok = 1
  end
end
let y1_code16_fs = g16 / 0.2
echo "trim_lo_pct = $&trim_lo_pct"
echo "trim_hi_pct = $&trim_hi_pct"
echo "trim_lsb_pct = $&trim_lsb_pct"
echo "dac_sign_ok = $&dac_sign_ok"
echo "y1_code16_fs = $&y1_code16_fs"
.endc
.end
