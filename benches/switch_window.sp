* switch_window: on-resistance of unit lv switches across the node voltage (gate at VDDD or 0)
* Each switch: W = 1 um, L = 0.13 um, both channel ends at the swept node V, 1 mV across.
* R_on(V) = 1 mV / I. The window edge is where R_on reaches 3x its value at its own rail.
Vd vddd 0 {vddd}
Vn  nn 0 0
Vn2 nn2 nn 1m
XMn nn2 vddd nn 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vp  pp 0 0
Vp2 pp2 pp 1m
XMp pp2 0 pp vddd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.control
dc Vn 0 1.1 2m
let rn = 1m/abs(i(Vn2))
let rn0 = rn[0]
let lim = 3*rn0
meas dc wn_hi_v when rn=lim rise=1
echo "rn0_ohm_um = $&rn0"
dc Vp 0.3 1.26 2m
let rp = 1m/abs(i(Vp2))
let vtop = v(vddd)
let np = length(rp)
* R at VDDD: the sweep point closest below vddd
let ip = floor((vtop[0]-0.3)/2m)
let rp0 = rp[ip]
let limp = 3*rp0
meas dc wp_lo_v when rp=limp fall=1
echo "rp0_ohm_um = $&rp0"
.endc
.end
