int1 pole magnitude in each mirror orientation
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n nrst=1 nclk=20 xs=1
.csparam tclk={tclk} nrst={nrst}
.include $ROOT/benches/int1_drive.inc

.include $ROOT/benches/int1_flip.inc

.control
* y1 at the end of cycles A to A+5, presets +1 and -1
let tend = (nrst + 7) * tclk
tran 0.1n $&tend 0 0.5n uic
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

* After A the input is zero and the DAC idles, so y1[n] = -p y1[n-1] + e. The difference of
* the presets cancels the offset's share e, so d[n] = -p d[n-1].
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
