* dsm_tt: the whole transistor modulator digitizes a chopped DC input (dc_conversion, analog_power)
* Two DC inputs of opposite sign, x = +0.5 FS and -0.5 FS (INP - INN = +-0.1 V at CM 0.25 V),
* each in its own run from the reset state: RST_N low for 64 cycles with CLK running, then
* 258 cycles. OUT and CHOP are sampled once a cycle, mid-P2 (CLK low), and written to
* bits_pos.txt / bits_neg.txt; dsm_tt.py demodulates them by CHOP and takes the single full
* 255-tap sinc2 output after reset (DR-6). Trim code 16 (nominal).
* Analog power (DR-14): -mean(i(VDDA)) * VDDA over the 258 cycles after reset, plus the
* IBIAS pin's power (10 uA times its voltage), positive; the mean of the two runs.
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/dsm.spice
.param tclk=195.3125n xfs=0.5
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmi vcmi 0 0.20
Vcmo vcmo 0 0.26
Vrp vrefp 0 0.95
Vrn vrefn 0 0.15
Vinp inp 0 {0.25 + 0.05*xfs/0.5}
Vinn inn 0 {0.25 - 0.05*xfs/0.5}
Ibias vdda ibias 10u
Vclk clk 0 PULSE(0 {vddd} 0 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Vrst rst_n 0 PWL(0 0 {64*tclk - 0.25*tclk} 0 {64*tclk - 0.25*tclk + 0.2n} {vddd})
Xdut vdda vddd 0 inp inn vcmi vcmo vrefp vrefn ibias clk rst_n vddd 0 0 0 0 out chop dsm
.save v(out) v(chop) i(vdda) v(vdda) v(ibias) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.control
* run 1: x = +0.5 FS; samples at 0.75 T + k T (mid-P2)
tran 195.3125n 63.1u 0.146484375u 0.5n
meas tran ivdda avg i(vdda) from=12.5u to=62.9u
meas tran vib avg v(ibias) from=12.5u to=62.9u
meas tran vdd1 avg v(vdda) from=12.5u to=62.9u
let pa = (-ivdda * vdd1 + 10u * vib) * 1e3
linearize v(out) v(chop)
wrdata bits_pos.txt v(out) v(chop)
alterparam xfs=-0.5
reset
tran 195.3125n 63.1u 0.146484375u 0.5n
meas tran ivdda2 avg i(vdda) from=12.5u to=62.9u
meas tran vib2 avg v(ibias) from=12.5u to=62.9u
meas tran vdd2 avg v(vdda) from=12.5u to=62.9u
let pb = (-ivdda2 * vdd2 + 10u * vib2) * 1e3
linearize v(out) v(chop)
wrdata bits_neg.txt v(out) v(chop)
* the mean of the two runs
let analog_power_mw = (tran1.pa + pb) / 2
echo "analog_power_mw = $&analog_power_mw"
.endc
.end
