* dsm_tt: the whole transistor modulator digitizes a chopped DC input (dc_conversion, analog_power)
* One DC input x = xfs (in FS; INP - INN = 0.2 V * xfs at CM 0.25 V) from the reset state:
* RST_N low for 64 cycles with CLK running, then 258 cycles. OUT and CHOP are sampled once a
* cycle, mid-P2 (CLK low), into bits.txt. benches/dsm_tt.py runs this deck for x = +0.5 FS
* and -0.5 FS side by side (one ngspice thread each), demodulates by CHOP and takes the single
* full 255-tap sinc2 output after reset (DR-6). Trim code 16 (nominal).
* Analog power (DR-14): -mean(i(VDDA)) * VDDA over the 258 cycles after reset, plus the IBIAS
* pin's power (its current times its voltage), positive. Power by block (DR-10): drain currents of
* every PMOS whose source is VDDA, by block (bias has none: its share is the IBIAS pin's
* power); a renamed device makes the run fail.
* Start: uic (no .op; the reset cycles bring the SC CMFB nodes and latches to their state; a
* plain .op of the whole modulator fails). Accuracy: reltol 1e-3 for this long run; the
* row's bar is 1 % of FS. Run note: ngspice's time step collapses at random cycles of this run
* (doc/design-notes.md); benches/dsm_tt.py runs each input in three numerical settings (it
* edits the .options and tran lines below) and uses the first that completes.
.include $ROOT/spice/int1.spice
.include $ROOT/spice/int2.spice
.include $ROOT/spice/dsm.spice
.param tclk=195.3125n xfs=0.5
.options reltol=1e-3
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmi vcmi 0 0.20
Vcmo vcmo 0 0.26
Vrp vrefp 0 0.95
Vrn vrefn 0 0.15
Vinp inp 0 {0.25 + 0.05*xfs/0.5}
Vinn inn 0 {0.25 - 0.05*xfs/0.5}
* IBIAS: 10 uA into the pin from a source with 100 kohm output resistance (1.5356 V through
* 100 kohm; the pin sits at 0.5356 V at tt) and 1 pF of pin and wire capacitance. With an ideal
* current source the run stopped at random CLK edges, 'timestep too small' at node ibias.
Vib vib 0 1.5356
Rib vib ibias 100k
Cibias ibias 0 1p
* CLK edges 0.1 ns after each whole cycle (see the run note below)
Vclk clk 0 PULSE(0 {vddd} 0.1n 0.2n 0.2n {tclk/2 - 0.2n} {tclk})
Vrst rst_n 0 PWL(0 0 {64*tclk - 0.25*tclk} 0 {64*tclk - 0.25*tclk + 0.2n} {vddd})
Xdut vdda vddd 0 inp inn vcmi vcmo vrefp vrefn ibias clk rst_n vddd 0 0 0 0 out chop dsm
.save v(out) v(chop) i(vdda) v(vdda) v(ibias) v(vib) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.save @n.xdut.xint1.xota.xm0.nsg13_lv_pmos[ids] @n.xdut.xint1.xota.xmt.nsg13_lv_pmos[ids] @n.xdut.xint1.xota.xm7a.nsg13_lv_pmos[ids]
.save @n.xdut.xint1.xota.xm7b.nsg13_lv_pmos[ids] @n.xdut.xint1.xota.xmct.nsg13_lv_pmos[ids] @n.xdut.xint1.xota.xmb1.nsg13_lv_pmos[ids]
.save @n.xdut.xint1.xota.xmb2.nsg13_lv_pmos[ids]
.save @n.xdut.xint2.xota.xm0.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xm7a.nsg13_lv_pmos[ids]
.save @n.xdut.xint2.xota.xm7b.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmct.nsg13_lv_pmos[ids] @n.xdut.xint2.xota.xmb1.nsg13_lv_pmos[ids]
.save @n.xdut.xint2.xota.xmb2.nsg13_lv_pmos[ids]
.save @n.xdut.xcomp.xmp5.nsg13_lv_pmos[ids] @n.xdut.xcomp.xmp6.nsg13_lv_pmos[ids] @n.xdut.xcomp.xmp7.nsg13_lv_pmos[ids]
.save @n.xdut.xcomp.xmp8.nsg13_lv_pmos[ids] @n.xdut.xcomp.xmp9.nsg13_lv_pmos[ids]
.control
* samples at 0.75 T + k T (mid-P2)
tran 195.3125n 63.1u 0.146484375u 1n uic
meas tran ivdda avg i(vdda) from=12.5u to=62.9u
let pibias = v(ibias) * (v(vib) - v(ibias)) / 1e5
let iibias = (v(vib) - v(ibias)) / 1e5
meas tran pib avg pibias from=12.5u to=62.9u
meas tran iib avg iibias from=12.5u to=62.9u
meas tran vdd1 avg v(vdda) from=12.5u to=62.9u
let iota1 = abs(@n.xdut.xint1.xota.xm0.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint1.xota.xmt.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint1.xota.xm7a.nsg13_lv_pmos[ids])
let iota1 = iota1 + abs(@n.xdut.xint1.xota.xm7b.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint1.xota.xmct.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint1.xota.xmb1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint1.xota.xmb2.nsg13_lv_pmos[ids])
let iota2 = abs(@n.xdut.xint2.xota.xm0.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint2.xota.xmt.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint2.xota.xm7a.nsg13_lv_pmos[ids])
let iota2 = iota2 + abs(@n.xdut.xint2.xota.xm7b.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint2.xota.xmct.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint2.xota.xmb1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xint2.xota.xmb2.nsg13_lv_pmos[ids])
let icomp = abs(@n.xdut.xcomp.xmp5.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomp.xmp6.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomp.xmp7.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomp.xmp8.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcomp.xmp9.nsg13_lv_pmos[ids])
meas tran io1 avg iota1 from=12.5u to=62.9u
meas tran io2 avg iota2 from=12.5u to=62.9u
meas tran ic avg icomp from=12.5u to=62.9u
let analog_power_mw = (-ivdda * vdd1 + pib) * 1e3
let p_ota1_mw = io1 * vdd1 * 1e3
let p_ota2_mw = io2 * vdd1 * 1e3
let p_comp_mw = ic * vdd1 * 1e3
let p_bias_mw = pib * 1e3
let ibias_ua = iib * 1e6
echo "analog_power_mw = $&analog_power_mw"
echo "p_ota1_mw = $&p_ota1_mw"
echo "p_ota2_mw = $&p_ota2_mw"
echo "p_comp_mw = $&p_comp_mw"
echo "p_bias_mw = $&p_bias_mw"
echo "ibias_ua = $&ibias_ua"
* DR-6: output CMs at the window start (first cycle after reset, mid-P2), and the y peaks
let y1cm = (v(xdut.y1p) + v(xdut.y1n)) / 2
let y2cm = (v(xdut.y2p) + v(xdut.y2n)) / 2
let y1d = abs(v(xdut.y1p) - v(xdut.y1n)) / 0.2
let y2d = abs(v(xdut.y2p) - v(xdut.y2n)) / 0.2
meas tran y1_cm_start_v find y1cm at=12.646484375u
meas tran y2_cm_start_v find y2cm at=12.646484375u
meas tran y1_peak_fs max y1d from=12.5u to=62.9u
meas tran y2_peak_fs max y2d from=12.5u to=62.9u
linearize v(out) v(chop)
wrdata bits.txt v(out) v(chop)
.endc
.end
