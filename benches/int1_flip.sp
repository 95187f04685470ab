int1 pole magnitude in each mirror orientation
* The release cycle and the one after it (A) integrate without a mirror swap: with
* x = +0.1 FS * xs and v = xs each adds 0.45 FS * xs, so y1 reaches +-0.9 FS at A. From A+1 on
* the input is zero and the DAC idles (D = DB = 0), so y1[n] = -p y1[n-1] + e, with p the pole
* magnitude of the orientation that cycle n uses and e the offset's share. Two runs with
* opposite presets are subtracted, which cancels e: dy[n] = -p dy[n-1]. Cycles A+1, A+3, A+5
* use one orientation (pole_b), A+2 and A+4 the other (pole_a), both sets centred on A+3.5.
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n nrst=3 nclk=20 xs=1
.csparam tclk=195.3125n nrst=3
.include $ROOT/benches/int1_drive.inc

.include $ROOT/benches/int1_flip.inc

.control
let tend = (nrst + 7) * tclk
tran 0.1n $&tend 0 0.5n uic
let vh = v(vddd)[0]/2
let y = v(y1p) - v(y1n)
let k = 0
let ya = vector(6)
while k < 6
  let tk = (nrst + 1 + k) * tclk + 190n
  meas tran yk find y at=$&tk
  let ya[k] = yk
  let k = k + 1
end
alterparam xs=-1
reset
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
let k = 0
let yb = vector(6)
while k < 6
  let tk = (nrst + 1 + k) * tclk + 190n
  meas tran yk find y at=$&tk
  let yb[k] = yk
  let k = k + 1
end
let d = tran1.ya - yb

* ratios centred on the same cycle in both orientations, so that a slow drift of the pole over
* the run does not read as asymmetry
let pole_b = -(d[1]/d[0] + d[3]/d[2] + d[5]/d[4]) / 3
let pole_a = -(d[2]/d[1] + d[4]/d[3]) / 2
let flip_asym_pct = 200 * abs(pole_a - pole_b) / (pole_a + pole_b)
echo "pole_a = $&pole_a"
echo "pole_b = $&pole_b"
echo "flip_asym_pct = $&flip_asym_pct"
.endc
.end
