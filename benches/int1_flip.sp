* int1_flip: y-domain pole magnitude of int1 in each mirror orientation (DR-2)
* int1 with its real loads (int2's front2, the adder), ideal phases (int1_phases.inc).
* Cycle 4 presets y1 to +-0.9 FS (x = -+0.8 FS, D held at v = +1); from cycle 5 on the input is
* zero (INP = INN) and the DAC idles (D = DB = 0), so y1[n] = -p y1[n-1] + e, where p is the
* pole magnitude of the orientation that cycle n uses and e the offset's share. Two runs with
* opposite presets are subtracted, which cancels e: dy[n] = -p dy[n-1]. Cycles 5, 7, 9 use
* orientation B, cycles 6 and 8 orientation A (both sets centred on cycle 6.5). Printed: pole_a, pole_b and
* flip_asym_pct = 100 |p_a - p_b| / p (project row: <= 0.05 %).
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n tp2=1 hold=0 xs=1
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmi vcmi 0 0.20
Vcmo vcmo 0 0.26
Vrp vrefp 0 0.95
Vrn vrefn 0 0.15
* input: -0.8 FS * xs through cycle 4, then zero
Vinp inp 0 PWL(0 {0.25-0.08*xs} {5*tclk} {0.25-0.08*xs} {5*tclk+0.2n} 0.25)
Vinn inn 0 PWL(0 {0.25+0.08*xs} {5*tclk} {0.25+0.08*xs} {5*tclk+0.2n} 0.25)
Vd d 0 PWL(0 {vddd} {5*tclk} {vddd} {5*tclk+0.2n} 0)
Ibias vdda ibias 10u
Xbias ibias ib1 ib2 vdda 0 bias
.include $ROOT/benches/int1_phases.inc
Xint1 inp inn y1p y1n sbp sbn vcmi vcmo vrefp vrefn ib1 p1 p1e p1s p1x p2 p2d mira mirb rst
+ d 0 vddd 0 0 0 0 vdda vddd 0 int1
Xint2 y1p y1n y2p y2n vcmi vcmo ib2 p1 p1e p2 mira mirb rst vdda 0 int2
Xadd sbp sbn y1p y1n y2p y2n sump sumn vcmi p1 p2 0 adder
.save v(y1p) v(y1n)
.options maxord=2
.control
* y1 read at 190 ns of cycles 4..9 (end of P2, settled), in each run
tran 0.1n 1.96u 0.9u 0.5n
let y = v(y1p) - v(y1n)
meas tran a4 find y at=0.97125u
meas tran a5 find y at=1.1665625u
meas tran a6 find y at=1.361875u
meas tran a7 find y at=1.5571875u
meas tran a8 find y at=1.7525u
meas tran a9 find y at=1.9478125u
alterparam xs=-1
reset
tran 0.1n 1.96u 0.9u 0.5n
let y = v(y1p) - v(y1n)
meas tran b4 find y at=0.97125u
meas tran b5 find y at=1.1665625u
meas tran b6 find y at=1.361875u
meas tran b7 find y at=1.5571875u
meas tran b8 find y at=1.7525u
meas tran b9 find y at=1.9478125u
let d4 = tran1.a4 - b4
let d5 = tran1.a5 - b5
let d6 = tran1.a6 - b6
let d7 = tran1.a7 - b7
let d8 = tran1.a8 - b8
let d9 = tran1.a9 - b9
* ratios centred on the same cycle (6.5) in both orientations, so that a slow drift of the
* pole over the run (seen at fast_hot) does not read as asymmetry
let pole_b = -(d5/d4 + d7/d6 + d9/d8) / 3
let pole_a = -(d6/d5 + d8/d7) / 2
let flip_asym_pct = 200 * abs(pole_a - pole_b) / (pole_a + pole_b)
echo "pole_a = $&pole_a"
echo "pole_b = $&pole_b"
echo "flip_asym_pct = $&flip_asym_pct"
.endc
.end
