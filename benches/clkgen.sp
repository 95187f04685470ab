Phase generator
.param tper=195.3125n tc0=20n trel={20n+1.71*195.3125n}
.csparam tper=195.3125n tc0=20n trel={20n+1.71*195.3125n} ncyc=10

* The bench runs at the sign-off tolerance (reltol 1e-4) on purpose. At the whole modulator's 1e-3
* it stopped with NaN at the reset release in 5 of 11 runs at ss, 1.14 V, fast passives, -20.5 to
* -19.5 C.

* digital supply
VD vddd 0 {vddd}

* drive CLK through 50 ohm into 1 pF of pin and pad, release RST_N in the P2 phase of cycle 1
* The PWL lists every edge of the run (ncyc = 10) with flat corners 1.3, 2.3 and 3.3 ns after it.
* Each corner is a breakpoint, so ngspice restarts with a short step ahead of clkgen's gate
* cascades. A long step that fails across a cascade ends the run, because the PSP models give NaN
* at the failed iterate that ngspice retries from.
VCK clk_s 0 pwl(0 0
+ 20n 0 20.2n {vddd} 21.5n {vddd} 22.5n {vddd} 23.5n {vddd}
+ 117.65625n {vddd} 117.85625n 0 119.15625n 0 120.15625n 0 121.15625n 0
+ 215.3125n 0 215.5125n {vddd} 216.8125n {vddd} 217.8125n {vddd} 218.8125n {vddd}
+ 312.96875n {vddd} 313.16875n 0 314.46875n 0 315.46875n 0 316.46875n 0
+ 410.625n 0 410.825n {vddd} 412.125n {vddd} 413.125n {vddd} 414.125n {vddd}
+ 508.28125n {vddd} 508.48125n 0 509.78125n 0 510.78125n 0 511.78125n 0
+ 605.9375n 0 606.1375n {vddd} 607.4375n {vddd} 608.4375n {vddd} 609.4375n {vddd}
+ 703.59375n {vddd} 703.79375n 0 705.09375n 0 706.09375n 0 707.09375n 0
+ 801.25n 0 801.45n {vddd} 802.75n {vddd} 803.75n {vddd} 804.75n {vddd}
+ 898.90625n {vddd} 899.10625n 0 900.40625n 0 901.40625n 0 902.40625n 0
+ 996.5625n 0 996.7625n {vddd} 998.0625n {vddd} 999.0625n {vddd} 1000.0625n {vddd}
+ 1094.21875n {vddd} 1094.41875n 0 1095.71875n 0 1096.71875n 0 1097.71875n 0
+ 1191.875n 0 1192.075n {vddd} 1193.375n {vddd} 1194.375n {vddd} 1195.375n {vddd}
+ 1289.53125n {vddd} 1289.73125n 0 1291.03125n 0 1292.03125n 0 1293.03125n 0
+ 1387.1875n 0 1387.3875n {vddd} 1388.6875n {vddd} 1389.6875n {vddd} 1390.6875n {vddd}
+ 1484.84375n {vddd} 1485.04375n 0 1486.34375n 0 1487.34375n 0 1488.34375n 0
+ 1582.5n 0 1582.7n {vddd} 1584n {vddd} 1585n {vddd} 1586n {vddd}
+ 1680.15625n {vddd} 1680.35625n 0 1681.65625n 0 1682.65625n 0 1683.65625n 0
+ 1777.8125n 0 1778.0125n {vddd} 1779.3125n {vddd} 1780.3125n {vddd} 1781.3125n {vddd}
+ 1875.46875n {vddd} 1875.66875n 0 1876.96875n 0 1877.96875n 0 1878.96875n 0
+ 1973.125n 0 1973.325n {vddd} 1974.625n {vddd} 1975.625n {vddd} 1976.625n {vddd})
RCK clk_s clk 50
CCK clk 0 1p
VRS rst_s 0 pwl(0 0 {trel} 0 {trel+0.2n} {vddd})
RRS rst_s rst_n 50

* hold the switch nodes at the virtual-ground, OTA-output and input levels
VCM vcm_s 0 0.20
RCM vcm_s vcm 10
VY vy_s 0 0.26
RY vy_s vy 10
VIN vin_s 0 0.25
RIN vin_s vin 10

XDUT clk rst_n p1 p1e p1s p1x p2 p2d chop mira mirb mirae mirbe latch rst vddd 0 clkgen

* load P1 with front1 gates, front2 and adder sampling switches and OTA CMFB switches
XL1 0 p1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XL2 vddd p1 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=2
XL3 vy p1 vy 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=2
XL4 vy p1 vy 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XL5 vy p1 vy 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XL6 vy p1 vy 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8

* load P1E with the top-plate switches of front1 and front2
XL7 vcm p1e vcm 0 sg13_lv_nmos w=16u l=0.13u ng=2 m=2
XL8 vcm p1e vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2

* load P1S and P1X with the input chopper and sampling switches of front1
XL9 vin p1s vin 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=2
XL10 vin p1x vin 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=2

* load P2 with the front1 and front2 transfer, adder reset and OTA CMFB switches
XL11 vcm p2 vcm 0 sg13_lv_nmos w=32u l=0.13u ng=4 m=3
XL12 vcm p2 vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=3
XL13 vcm p2 vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XL14 vy p2 vy 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8

* load P2D with the DAC gates of front1
XL15 0 p2d 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XL16 vddd p2d vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=2

* load MIRA and MIRB with the output-side mirror switches of mirror1 and mirror2
XL17 vy mira vy 0 sg13_lv_nmos w=80u l=0.13u ng=10 m=2
XL18 vy mira vy 0 sg13_lv_nmos w=20u l=0.13u ng=2 m=2
XL19 vy mirb vy 0 sg13_lv_nmos w=80u l=0.13u ng=10 m=2
XL20 vy mirb vy 0 sg13_lv_nmos w=20u l=0.13u ng=2 m=2

* load MIRAE and MIRBE with the virtual-ground-side mirror switches
XL21 vcm mirae vcm 0 sg13_lv_nmos w=32u l=0.13u ng=4 m=2
XL22 vcm mirae vcm 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=2
XL23 vcm mirbe vcm 0 sg13_lv_nmos w=32u l=0.13u ng=4 m=2
XL24 vcm mirbe vcm 0 sg13_lv_nmos w=8u l=0.13u ng=1 m=2

* load RST with the Ci reset switches of mirror1 and mirror2
XL25 vcm rst vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=2
XL26 vcm rst vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=2

* load LATCH with the comparator clock gate and CHOP with its choppers and chop inverter
XL27 0 latch 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XL28 vddd latch vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XL29 vcm chop vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=2
XL30 0 chop 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=3
XL31 vddd chop vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XL32 vddd chop vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2

.save v(vddd) i(vd) v(p1) v(p1e) v(p1s) v(p1x) v(p2) v(p2d) v(chop) v(mira) v(mirb) v(mirae) v(mirbe)
.save v(latch) v(rst)

.control
set noaskquit
let tstop = tc0 + ncyc*tper + 12n
tran 10n $&tstop

* find every threshold crossing, interpolated between saved points
let vh = v(vddd)[0]/2
let n = length(time)
let nm = n - 1
let nm2 = n - 2
let ta = time[0,$&nm2]
let tb = time[1,$&nm]
let idx = vector(nm)
let idy = vector(n)
foreach s p1 p1e p1s p1x p2 p2d chop mira mirb mirae mirbe latch rst
  let xa = v($s)[0,$&nm2]
  let xb = v($s)[1,$&nm]
  let cx_$s = ta + (vh - xa)*(tb - ta)/(xb - xa + 1e-30)
  let up_$s = (xa le vh)*(xb gt vh)
  let dn_$s = (xa ge vh)*(xb lt vh)
  let up_$s[$&nm2] = 1
  let dn_$s[$&nm2] = 1
  let cx_$s[$&nm2] = 1
end

* check cycle by cycle, where cycle k starts at the CLK rise tc0 + k tper
let gapmin = 1
let gapmax = 0
let leadmin = 1
let p2dmin = 1
let mirelead = 1
let mirp1 = 1
let ntog = 0
let chopok = 1
let mirok = 1
let latok = 1
let rstok = 1
let p2dok = 1
let cprev = 0
let rprev = 1
let trf = vecmin(idx + (1 - dn_rst*(tb gt tc0))*1e9)
let trf = cx_rst[trf]
let k = 0
while k lt ncyc
  let tck = tc0 + k*tper
  let tf = tck + tper/2
  let tn = tck + tper

  * find the edges of this cycle
  let i = vecmin(idx + (1 - dn_p2*(tb gt tck - 20n))*1e9)
  let p2f0 = cx_p2[i]
  let i = vecmin(idx + (1 - up_p1e*(tb gt tck))*1e9)
  let p1er = cx_p1e[i]
  let i = vecmin(idx + (1 - up_p1*(tb gt tck))*1e9)
  let p1r = cx_p1[i]
  let i = vecmin(idx + (1 - dn_p1e*(tb gt tf))*1e9)
  let p1ef = cx_p1e[i]
  let i = vecmin(idx + (1 - dn_p1*(tb gt tf))*1e9)
  let p1f = cx_p1[i]
  let i = vecmin(idx + (1 - up_p2*(tb gt tf))*1e9)
  let p2r = cx_p2[i]
  let i = vecmin(idx + (1 - up_p2d*(tb gt p2r))*1e9)
  let p2dr = cx_p2d[i]
  let i = vecmin(idx + (1 - dn_p2*(tb gt tn - 20n))*1e9)
  let p2f1 = cx_p2[i]
  let i = vecmin(idx + (1 - dn_p2d*(tb gt tn - 20n))*1e9)
  let p2df = cx_p2d[i]
  let i = vecmin(idx + (1 - up_p1e*(tb gt tn))*1e9)
  let p1ern = cx_p1e[i]

  * read the levels at mid P1, at the P1 rise and just before the P2 fall
  let j = vecmin(idy + (time lt tck + tper/4)*1e9)
  let inrst = v(rst)[j] gt vh
  let sel_s = v(p1s)[j] gt vh
  let sel_x = v(p1x)[j] gt vh
  let j = vecmin(idy + (time lt p1r)*1e9)
  let cp1 = v(chop)[j] gt vh
  let j = vecmin(idy + (time lt p2f1 - 0.1n)*1e9)
  let cp2 = v(chop)[j] gt vh

  * find the edges of the sampling phase of this cycle
  if sel_x gt 0
    let i = vecmin(idx + (1 - up_p1x*(tb gt tck))*1e9)
    let psr = cx_p1x[i]
    let i = vecmin(idx + (1 - dn_p1x*(tb gt tf))*1e9)
    let psf = cx_p1x[i]
  else
    let i = vecmin(idx + (1 - up_p1s*(tb gt tck))*1e9)
    let psr = cx_p1s[i]
    let i = vecmin(idx + (1 - dn_p1s*(tb gt tf))*1e9)
    let psf = cx_p1s[i]
  end

  * measure the non-overlap of P2 with P1, P1E, P1S and P1X
  let lastf = p1f
  if psf gt lastf
    let lastf = psf
  end
  if p1ef gt lastf
    let lastf = p1ef
  end
  let firstr = p1er
  if p1r lt firstr
    let firstr = p1r
  end
  if psr lt firstr
    let firstr = psr
  end
  let g1 = p2r - lastf
  let g2 = firstr - p2f0
  if g1 lt gapmin
    let gapmin = g1
  end
  if g2 lt gapmin
    let gapmin = g2
  end
  if g1 gt gapmax
    let gapmax = g1
  end
  if g2 gt gapmax
    let gapmax = g2
  end

  * measure the P1E lead over P1, P1S and P1X and the P2D window
  let ld = p1f - p1ef
  if psf - p1ef lt ld
    let ld = psf - p1ef
  end
  if ld lt leadmin
    let leadmin = ld
  end
  let dd = p2dr - p2r
  if dd lt p2dmin
    let p2dmin = dd
  end
  if (dd lt 4n) or (dd gt 8n) or (p2df gt p2f1 + 0.2n)
    let p2dok = 0
  end

  * check CHOP, 0 in reset and one cycle after, then toggling with edges outside P1 and P2
  if (cp1 ne cp2) or (sel_s eq sel_x) or (sel_x ne cp1)
    let chopok = 0
  end
  if (inrst gt 0) or (rprev gt 0)
    if cp1 gt 0
      let chopok = 0
      let rstok = 0
    end
  else
    if cp1 eq cprev
      let chopok = 0
    end
  end

  * check the mirror state over P2 and the next P1, then the break at this P1 fall
  let j = vecmin(idy + (time lt p2r)*1e9)
  let m1 = (v(mirb)[j] gt vh) + (v(mirbe)[j] gt vh) - (v(mira)[j] gt vh) - (v(mirae)[j] gt vh)
  let j = vecmin(idy + (time lt tn + tper/2)*1e9)
  if j gt nm
    let j = nm
  end
  let m2 = (v(mirb)[j] gt vh) + (v(mirbe)[j] gt vh) - (v(mira)[j] gt vh) - (v(mirae)[j] gt vh)
  if (m1 ne 4*cp1 - 2) or (m2 ne 4*cp1 - 2)
    let mirok = 0
  end
  if (k gt 0) and (cp1 ne cprev)
    let tq = tck + tper/4
    if cp1 gt 0
      let i = vecmin(idx + (1 - dn_mirae*(tb gt tq))*1e9)
      let tfe = cx_mirae[i]
      let i = vecmin(idx + (1 - dn_mira*(tb gt tq))*1e9)
      let tfo = cx_mira[i]
      let i = vecmin(idx + (1 - up_mirbe*(tb gt tq))*1e9)
      let tre = cx_mirbe[i]
      let i = vecmin(idx + (1 - up_mirb*(tb gt tq))*1e9)
      let tro = cx_mirb[i]
    else
      let i = vecmin(idx + (1 - dn_mirbe*(tb gt tq))*1e9)
      let tfe = cx_mirbe[i]
      let i = vecmin(idx + (1 - dn_mirb*(tb gt tq))*1e9)
      let tfo = cx_mirb[i]
      let i = vecmin(idx + (1 - up_mirae*(tb gt tq))*1e9)
      let tre = cx_mirae[i]
      let i = vecmin(idx + (1 - up_mira*(tb gt tq))*1e9)
      let tro = cx_mira[i]
    end
    let ntog = ntog + 1
    if tfo - tfe lt mirelead
      let mirelead = tfo - tfe
    end
    if tfe - p1f lt mirp1
      let mirp1 = tfe - p1f
    end
    if (tfe lt p1f) or (tfo lt tfe + 0.3n) or (tre lt tfo) or (tro lt tfo) or (tre gt p2r) or (tro gt p2r)
      let mirok = 0
    end
  end

  * check that LATCH rises after P1 falls and is low again before the next P1E rise
  if inrst eq 0
    let i = vecmin(idx + (1 - up_latch*(tb gt tf))*1e9)
    let lr = cx_latch[i]
    let i = vecmin(idx + (1 - dn_latch*(tb gt lr))*1e9)
    let lf = cx_latch[i]
    if (lr lt p1f) or (lf gt p1ern)
      let latok = 0
    end
  end

  * check that RST is released just after this P1 fall
  if (inrst gt 0) and (trf gt tf) and (trf lt tn)
    if (trf lt p1f) or (trf gt p1f + 3n)
      let rstok = 0
    end
  end

  let cprev = cp1
  let rprev = inrst
  let k = k + 1
end

* check that the mirror sides never overlap, LATCH stays low in reset and RST is released once
let both = ((v(mira) gt vh) + (v(mirae) gt vh))*((v(mirb) gt vh) + (v(mirbe) gt vh))
let lat_rst = (v(latch) gt vh)*(v(rst) gt vh)
let rst_lo = (time gt tc0)*(time lt trf - 0.1n)*(v(rst) lt vh)
let rst_hi = (time gt trf + 1n)*(v(rst) gt vh)
if (vecmax(both) gt 0) or (ntog lt 3)
  let mirok = 0
end
if vecmax(lat_rst) gt 0
  let latok = 0
end
if vecmax(rst_lo) + vecmax(rst_hi) gt 0
  let rstok = 0
end
if (trf lt trel) or (trf gt trel + 2*tper)
  let rstok = 0
end

* average the VDDD power over the cycles after reset
let pw = -i(vd)*v(vddd)
let ew = integ(pw)
let ja = vecmin(idy + (time lt tc0 + 4*tper)*1e9)
let jb = vecmin(idy + (time lt tc0 + ncyc*tper)*1e9)
let pwr = (ew[jb] - ew[ja])/(time[jb] - time[ja])*1e6

let gapns = gapmin*1e9
let gapmaxns = gapmax*1e9
let leadns = leadmin*1e9
let p2dns = p2dmin*1e9
let mirens = mirelead*1e9
let mirp1ns = mirp1*1e9
echo "nonoverlap_ns = $&gapns"
echo "nonoverlap_max_ns = $&gapmaxns"
echo "p1e_lead_ns = $&leadns"
echo "p2d_delay_ns = $&p2dns"
if ntog gt 0
  echo "mire_lead_ns = $&mirens"
  echo "mir_after_p1_ns = $&mirp1ns"
end
echo "chop_ok = $&chopok"
echo "mir_ok = $&mirok"
echo "latch_ok = $&latok"
echo "p2d_ok = $&p2dok"
echo "rst_ok = $&rstok"
echo "power_uw = $&pwr"
wrdata clkgen_phases.txt v(vddd) v(p1) v(p1e) v(p2) v(p2d) v(mira) v(mirae) v(mirb) v(mirbe) v(chop) v(latch)
.endc
.end
