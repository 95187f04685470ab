int1 pole run, one preset
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.param tclk=195.3125n nrst=1 nclk=20 xs=1
.csparam tclk={tclk} nrst={nrst}
.include $ROOT/benches/int1_drive.inc

.include $ROOT/benches/int1_pole.inc

.control
* y1 at the end of cycles A to A+5
let tend = (nrst + 7) * tclk
tran 0.1n $&tend 0 0.5n uic
let y = v(y1p) - v(y1n)
let k = 0
while k < 6
  let tk = (nrst + 1 + k) * tclk + 190n
  meas tran yk find y at=$&tk
  echo "y$&k = $&yk"
  let k = k + 1
end
.endc
.end
