# First integrator core: ota1, caps1, mirror1

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stack vias at one point
proc via {x y cuts} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach cut $cuts {
        foreach metal [dict get $metals $cut] {
            rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Label a port
proc pin {net layer x y} {
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $net c $layer
    port make
}

# Generate each device size once
proc device {type args} {
    global devices
    set key "$type $args"
    if {![info exists devices($key)]} {
        magic::gencell sg13g2::$type scratch {*}$args doports 0
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devices($key)
}

# Assign tracks upward from y0
# Supplies get 1 um of metal. Each | leaves a track empty to keep the groups on either side of
# it apart, and each = holds a VSS shield, painted later by shields.
proc tracks {y0 nets} {
    global track width reach shields
    set y $y0
    set last 0.3
    foreach net $nets {
        if {$net eq "|"} {
            set y [expr {$y + 0.6}]
            continue
        }
        if {$net eq "="} {
            set y [expr {$y + ($last + 0.3) / 2.0 + 0.3}]
            lappend shields $y
            set last 0.3
            continue
        }
        set width($net) [expr {$net in {VDDA VSS} ? 1.0 : 0.3}]
        set y [expr {$y + ($last + $width($net)) / 2.0 + 0.3}]
        set track($net) $y
        lappend reach($net) $y
        set last $width($net)
    }
    return [expr {$y + $last / 2.0}]
}

# Note a connection on a track
proc reach {net x} {
    global track span
    lappend span([list $net $track($net)]) $x
}

# Paint the Metal3 tracks
proc wires {} {
    global span width
    foreach key [array names span] {
        lassign $key net y
        set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$span($key)] + 0.15, $x1 + 1.0)}]
        rect m3 $x1 [expr {$y - $width($net) / 2.0}] $x2 [expr {$y + $width($net) / 2.0}]
    }
}

# Join each net's tracks by a Metal4 spine
proc spines {x dx nets} {
    global reach span
    foreach net $nets {
        if {$net eq "|"} {
            set x [expr {$x + $dx}]
            continue
        }
        if {$net eq "="} {
            shieldspine $x
            set x [expr {$x + $dx}]
            continue
        }
        set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
        rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        foreach y $reach($net) {
            via $x $y via3
            lappend span([list $net $y]) $x
        }
        set x [expr {$x + $dx}]
    }
}

# Run a VSS spine past every shield track, tied to each
proc shieldspine {x} {
    global shields
    set low [expr {[tcl::mathfunc::min {*}$shields] - 0.5}]
    set high [expr {[tcl::mathfunc::max {*}$shields] + 0.5}]
    rect m4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
    foreach y $shields {
        via $x $y via3
    }
}

# Paint the tracks and label the ports
proc ports {nets} {
    global reach span
    wires
    foreach net $nets {
        set y [lindex $reach($net) 0]
        pin $net m3 [tcl::mathfunc::min {*}$span([list $net $y])] $y
    }
}

# Raise a Metal2 column to its track
proc rise {x y net} {
    global track
    reach $net $x
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$track($net) + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
}

# Place a MOS and raise its columns and gate
# x0 is the first contact column and yb the diffusion bottom. The gate riser sits on the
# side given, so that mirrored devices mirror their wiring too.
proc mos {x0 yb type w l nf gate drain source {side w}} {
    set pitch [expr {$l + 0.38}]
    set cell [device $type w $w l $l nf $nf guard 0 conn_gates 1 viagate 0 topc 1 botc 0]
    getcell $cell child 0 0 parent [expr {$x0 + $nf * $pitch / 2.0}] [expr {$yb + $w / 2.0 + 0.095}]
    set top [expr {$yb + $w}]
    for {set k 0} {$k <= $nf} {incr k} {
        rise [expr {$x0 + $k * $pitch}] [expr {$top - 0.2}] [expr {$k % 2 ? $source : $drain}]
    }

    set yg [expr {$top + 0.22}]
    set xe [expr {$side eq "w" ? $x0 : $x0 + $nf * $pitch}]
    set xg [expr {$side eq "w" ? $x0 - 0.55 : $xe + 0.55}]
    rect m1 [expr {min($xg, $xe)}] [expr {$yg - 0.08}] [expr {max($xg, $xe)}] [expr {$yg + 0.08}]
    via $xg $yg via1
    rise $xg $yg $gate
    return [expr {$x0 + $nf * $pitch}]
}

# Place an rppd and raise both heads
proc res {x0 yb bottom top} {
    set x [expr {$x0 + 0.5}]
    set y [expr {$yb + 1.68}]
    getcell [device rppd w 1 l 2.5 guard 0 bar 0] child 0 0 parent $x $y

    # Magic writes no EXTBlock over rppd, so a mask hint adds it 0.18 um past the poly (Rppd.d)
    global extblock
    lappend extblock [expr {$x - 0.68}] [expr {$y - 1.86}] [expr {$x + 0.68}] [expr {$y + 1.86}]
    rise $x [expr {$y + 1.4}] $top
    rect m2 $x [expr {$y - 1.675}] [expr {$x + 1.2}] [expr {$y - 1.305}]
    rise [expr {$x + 1.1}] [expr {$y - 1.675}] $bottom
    return [expr {$x0 + 1.8}]
}

# Measure a row entry
proc extent {entry} {
    lassign $entry type w l nf
    if {$type eq "rppd"} {return {1.8 3.36}}
    return [list [expr {$nf * ($l + 0.38)}] $w]
}

# Draw a tap strip
proc tap {type x1 x2 y net} {
    set contact [dict get {psd psc nsd nsc} $type]
    rect $type $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
        via $x $y via1
        rise $x $y $net
    }
}

# Draw a row of device groups and its channel
# Each group has its own tap, and a PMOS group its own n-well. Returns the channel's top.
proc row {xc yb nets groups} {
    set total [expr {3.0 * ([llength $groups] - 1)}]
    set height 0
    foreach group $groups {
        set entries [lindex $group 1]
        set total [expr {$total + 3.0 + 1.2 * ([llength $entries] - 1)}]
        foreach entry $entries {
            lassign [extent $entry] dx dy
            set total [expr {$total + $dx}]
            set height [expr {max($height, $dy)}]
        }
    }
    set top [tracks [expr {$yb + $height + 0.7}] $nets]

    set x [expr {$xc - $total / 2.0}]
    foreach group $groups {
        lassign $group well entries
        set x1 $x
        set x [expr {$x + 1.5}]
        foreach entry $entries {
            if {[lindex $entry 0] eq "rppd"} {
                set x [res $x $yb {*}[lrange $entry 1 end]]
            } else {
                set x [mos $x $yb {*}$entry]
            }
            set x [expr {$x + 1.2}]
        }
        set x [expr {$x + 0.3}]
        if {[string match *pmos* [lindex $entries 0 0]]} {
            tap nsd $x1 $x [expr {$yb - 0.8}] $well
            rect nwell [expr {$x1 - 0.3}] [expr {$yb - 1.3}] [expr {$x + 0.3}] [expr {$yb + $height + 0.45}]
        } else {
            tap psd $x1 $x [expr {$yb - 0.8}] $well
        }
        set x [expr {$x + 3.0}]
    }
    return $top
}

# Place a MIM unit and drop its plates to the tracks below
# The top plate goes down through TopVia1, the bottom plate by a Metal5 tab. A dummy has its
# plates joined, so that LVS drops it.
proc capunit {x y w half top bottom} {
    global track
    getcell [device cap_cmim w $w l $w wmin 1.14 lmin 1.14] child 0 0 parent $x $y
    set xt [expr {$w < 5 ? $x : $x - 3}]
    set xb [expr {$w < 5 ? $x + 1.6 : $x + 3}]
    set y1 [expr {$y - $half - 0.6}]
    set y2 [expr {$y - $half - 2.4}]
    rect m6 [expr {$xt - 1}] [expr {$y - $w / 2.0 + 0.5}] [expr {$xt + 1}] [expr {$y1 - 1.25}]
    rect m5 [expr {$xt - 0.5}] $y2 [expr {$xt + 0.5}] $y1
    rect via5 [expr {$xt - 0.31}] [expr {$y1 - 0.81}] [expr {$xt + 0.31}] [expr {$y1 - 0.19}]
    rect m5 [expr {$xb - 0.5}] $y2 [expr {$xb + 0.5}] [expr {$y - $w / 2.0 - 0.5}]
    if {$top eq ""} {
        rect m5 [expr {$xt - 0.5}] $y2 [expr {$xb + 0.5}] [expr {$y2 + 0.6}]
        return
    }
    foreach xs [list $xt $xb] net [list $top $bottom] {
        reach $net $xs
        via $xs [expr {$y2 + 0.3}] via4
        rect m4 [expr {$xs - 0.15}] $track($net) [expr {$xs + 0.15}] [expr {$y2 + 0.3}]
        via $xs $track($net) via3
    }
}

# Start a top cell
proc start {name} {
    global reach span
    array unset reach
    array unset span
    load $name -silent
    select top cell
    erase
    box values 0 0 0 0
}

# Write the GDS
proc finish {name} {
    global extblock
    if {[info exists extblock]} {
        property MASKHINTS_EXTBLOCK $extblock
        unset extblock
    }
    select top cell
    puts "$name: [box width] um x [box height] um"
    gds write build/layout/$name.gds
}

units microns

# ---- mirror1 ----
# Place Ci_a's switches left and mirror them for Ci_b on the right, so that both capacitors
# see the same switch parasitics
start mirror1
set n sg13_lv_nmos
row 21.7 0 {CAT CAB CBT CBB VGP VGN OUTP OUTN VSS MIRAE MIRBE MIRA MIRB RST} [list [list VSS [list \
    "$n 8 0.13 10 MIRA CAB OUTN" "$n 8 0.13 10 MIRB CAB OUTP" \
    "$n 8 0.13 4 MIRAE CAT VGP" "$n 8 0.13 4 MIRBE CAT VGN" "$n 2 0.13 1 RST CAT CAB" \
    "$n 2 0.13 1 RST CBT CBB e" "$n 8 0.13 4 MIRBE CBT VGP e" "$n 8 0.13 4 MIRAE CBT VGN e" \
    "$n 8 0.13 10 MIRB CBB OUTN e" "$n 8 0.13 10 MIRA CBB OUTP e"]]]
ports {VGP VGN OUTP OUTN CAT CAB CBT CBB MIRA MIRB MIRAE MIRBE RST VSS}
finish mirror1

# ---- caps1 ----
# Draw an array of units, each active row over its own channel
# Every track runs the width of the array, so that both sides' wires are alike.
proc caparray {x0 y0 dx dy w half map nets} {
    global track
    set codes {A {CAT CAB} B {CBT CBB} P {TOPP SBP} N {TOPN SBN}
        RAP {TOPP RAP} RBP {TOPP RBP} RAN {TOPN RAN} RBN {TOPN RBN}}
    set y $y0
    foreach units $map {
        if {[lsearch -not $units D] >= 0} {
            tracks [expr {$y - $half - 3.2 - 0.6 * [llength $nets]}] $nets
            foreach net [lsearch -all -inline -not $nets {[|=]}] {
                reach $net [expr {$x0 - $half}]
                reach $net [expr {$x0 + $dx * ([llength $units] - 1) + $half}]
            }
        }
        set x $x0
        foreach code $units {
            if {$code eq "D"} {
                dummy $x $y $w $half s
            } else {
                capunit $x $y [expr {[string match R* $code] ? 25.27 : $w}] $half {*}[dict get $codes $code]
            }
            set x [expr {$x + $dx}]
        }
        set y [expr {$y + $dy}]
    }
}

# Place a dummy unit with its plates joined
# The top plate comes off through TopVia1 onto a Metal5 tab of the bottom plate, on the side
# given (s or n), so LVS drops the unit and the plates can be tied to VSS.
proc dummy {x y w half side} {
    getcell [device cap_cmim w $w l $w wmin 1.14 lmin 1.14] child 0 0 parent $x $y
    set xt [expr {$w < 5 ? $x : $x - 3}]
    set s [expr {$side eq "s" ? -1 : 1}]
    set edge [expr {$y + $s * $half}]
    rect m6 [expr {$xt - 1}] [expr {$y + $s * ($w / 2.0 - 0.5)}] [expr {$xt + 1}] [expr {$edge + $s * 1.85}]
    rect m5 [expr {$xt - 0.5}] [expr {$edge - $s * 0.5}] [expr {$xt + 0.5}] [expr {$edge + $s * 1.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$edge + $s * 0.79}] [expr {$xt + 0.31}] [expr {$edge + $s * 1.41}]
}

# Place a trim unit, top plate up and bottom plate down
# The top plate leaves by TopMetal1 to the channel above, the bottom plate by Metal5 to the
# channel below, so no top-plate metal runs near the trim wires.
proc trimunit {x y w half top bottom} {
    global track
    getcell [device cap_cmim w $w l $w wmin 1.14 lmin 1.14] child 0 0 parent $x $y
    set yi [expr {$y + $half + 1.0}]
    rect m6 [expr {$x - 0.82}] [expr {$y + $w / 2.0 - 0.5}] [expr {$x + 0.82}] [expr {$yi + 1.17}]
    rect m5 [expr {$x - 0.5}] $yi [expr {$x + 0.5}] [expr {$yi + 1.6}]
    rect via5 [expr {$x - 0.31}] [expr {$yi + 0.1}] [expr {$x + 0.31}] [expr {$yi + 0.72}]
    via $x [expr {$yi + 1.3}] via4
    rect m4 [expr {$x - 0.15}] [expr {$yi + 1.3}] [expr {$x + 0.15}] $track($top)
    via $x $track($top) via3

    set yb [expr {$y - $half - 0.9}]
    rect m5 [expr {$x - 0.5}] [expr {$yb - 0.3}] [expr {$x + 0.5}] [expr {$y - $half + 0.5}]
    via $x $yb via4
    rect m4 [expr {$x - 0.15}] $track($bottom) [expr {$x + 0.15}] $yb
    via $x $track($bottom) via3
    reach $top $x
    reach $bottom $x
}

# Lay a channel of tracks at a fixed pitch, with a VSS shield on either side of each
proc shielded {y0 pitch nets} {
    global track reach width shields
    set y $y0
    lappend shields $y
    foreach net $nets {
        set y [expr {$y + $pitch / 2.0}]
        set track($net) $y
        set width($net) 0.3
        lappend reach($net) $y
        set y [expr {$y + $pitch / 2.0}]
        lappend shields $y
    }
    return $y
}

# Paint the shields and tie them to the VSS columns at xs
proc shields {x1 x2 xs} {
    global shields
    foreach y $shields {
        rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        foreach x $xs {
            via $x $y {via3 via4}
            rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    set shields {}
}

# Stack vias from Metal1 to Metal5, with pads large enough for the area rules
proc stack {x y} {
    via $x $y {via1 via2 via3 via4}
    foreach metal {m2 m3 m4} {
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Draw a p-tap ring on the substrate
proc ptapring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        set ax [expr {min($a, $c) - 0.18}]
        set ay [expr {min($b, $d) - 0.18}]
        set bx [expr {max($a, $c) + 0.18}]
        set by [expr {max($b, $d) + 0.18}]
        rect psd $ax $ay $bx $by
        rect m1 [expr {$ax + 0.05}] [expr {$ay + 0.05}] [expr {$bx - 0.05}] [expr {$by - 0.05}]
        rect psc [expr {$ax + 0.1}] [expr {$ay + 0.1}] [expr {$bx - 0.1}] [expr {$by - 0.1}]
    }
}

start caps1
set shields {}

# Each top plate's track and spine has a VSS shield between it and every other net, because
# coupling from a neighbour adds charge at the summing node and moves the Cs/Ci ratio. Every
# dummy and every shield is on VSS, and the substrate is tied to it by a p-tap ring.
set centre 155.0

# Place the trim units in one row between two rows of dummies
# The sides alternate ABBA and each code is mirrored about the middle, so every code's centroid
# sits at the centre. The LSB pair and two dummies take the middle. An unselected trim net
# floats, so its wires run between VSS shields and apart from every top plate.
set trim {p4 n4 n3 p3 p4 n4 n2 p2 p4 n4 n3 p3 p4 n4 n1 p1 p4 n4 n3 p3 p4 n4 n2 p2 p4 n4 n3 p3
    p4 n4 n0 p0 D D n4 p4 p3 n3 n4 p4 p2 n2 n4 p4 p3 n3 n4 p4 p1 n1 n4 p4 p3 n3 n4 p4 p2 n2 n4
    p4 p3 n3 n4 p4}
set columns [list D {*}$trim D]
set dx 4.3
set half 1.3905
set x0 [expr {$centre - 32.5 * $dx}]
set xs [lmap k [lsearch -all $columns D] {expr {$x0 + $k * $dx}}]
set taps [lmap k {0 5 10 15 20 25 30 35 40 45 50 55 60 65} {expr {$x0 + $k * $dx}}]
set xl [expr {$x0 - $half}]
set xr [expr {2 * $centre - $xl}]

# Lay the trim tracks below the row and the top-plate tracks above it
set top [shielded [expr {$half + 1.0}] 1.8 {TN0 TP0 TN1 TP1 TN2 TP2 TN3 TP3 TN4 TP4}]
set ytrim [expr {$top + 0.6 + $half}]
set top [shielded [expr {$ytrim + $half + 3.0}] 3.6 {TOPP TOPN}]
set yring [expr {$top + 0.75 + $half}]
foreach net {TN0 TP0 TN1 TP1 TN2 TP2 TN3 TP3 TN4 TP4 TOPP TOPN} {
    reach $net $xl
    reach $net $xr
}

# Place the two dummy rows and the trim row
set x $x0
foreach code $columns {
    dummy $x 0 1.581 $half s
    dummy $x $yring 1.581 $half n
    if {$code eq "D"} {
        dummy $x $ytrim 1.581 $half s
    } else {
        set side [dict get {p P n N} [string index $code 0]]
        trimunit $x $ytrim 1.581 $half TOP$side T$side[string index $code 1]
    }
    set x [expr {$x + $dx}]
}

# Join the dummy rows in Metal5, with columns up through both channels
foreach y [list 0 $yring] {
    rect m5 $xl [expr {$y - 0.7}] $xr [expr {$y + 0.7}]
}
foreach x $xs {
    rect m5 [expr {$x - 1.2}] 0 [expr {$x + 1.2}] $yring
}
rect m5 [lindex $xs 1] 0 [lindex $xs 2] $yring
set middle [expr {([lindex $xs 1] + [lindex $xs 2]) / 2.0}]
shields 0.35 [expr {2 * $centre - 0.35}] [list [lindex $xs 0] $middle [lindex $xs end]]

# Place the main array
# Every group is point-symmetric about the centre, inside a ring of dummies, and the four Cref
# units take the middle row. Ci_a and Ci_b alternate, and every other group has as many Ci_a
# as Ci_b neighbours, across and up and down. A coupling from Ci_a or Ci_b to a fixed net acts
# in one mirror orientation only, so an unequal pair splits the pole. For the same reason the
# Ci tracks and spines run between VSS shields.
set main {
    {D D D D D D D D D D}
    {D D B N A B P A D D}
    {D B A N B A N B A D}
    {D A B P A B P A B D}
    {D N P RAN RAP RBP RBN P N D}
    {D B A P B A P B A D}
    {D A B N A B N A B D}
    {D D A P B A N B D D}
    {D D D D D D D D D D}
}
set dx 28.2
set dy 48.4
set half 13.4835
set x0 [expr {$centre - 4.5 * $dx}]
set y0 [expr {$yring + $half + 7.0}]
caparray $x0 $y0 $dx $dy 25.767 $half $main \
    {TOPP | = | CAT | = | SBP RAP RBP | = | CAB CBB | = | RBN RAN SBN | = | CBT | = | TOPN}

# Join the ring of dummies in Metal5, down to the trim section's dummies
set xa [expr {$x0 - $half}]
set xb [expr {2 * $centre - $xa}]
foreach k {0 8} {
    set y [expr {$y0 + $k * $dy}]
    rect m5 $xa [expr {$y - 2}] $xb [expr {$y + 2}]
}
foreach k {1 7} {
    set y [expr {$y0 + $k * $dy}]
    rect m5 $xa [expr {$y - 2}] [expr {$x0 + $dx}] [expr {$y + 2}]
    rect m5 [expr {$x0 + 8 * $dx}] [expr {$y - 2}] $xb [expr {$y + 2}]
}
set ylast [expr {$y0 + 8 * $dy}]
rect m5 [expr {$xa + 0.5}] [expr {$yring + 0.7}] [expr {$xa + 2.5}] $ylast
rect m5 [expr {$xb - 2.5}] [expr {$yring + 0.7}] [expr {$xb - 0.5}] $ylast

# Join the channels, P side and Ci_a left, N side and Ci_b mirrored right
spines 0.5 0.6 {TP4 TP3 TP2 TP1 TP0 | | TOPP | = | CAT | = | SBP RAP RBP | = | CAB}
spines [expr {2 * $centre - 0.5}] -0.6 {TN4 TN3 TN2 TN1 TN0 | | TOPN | = | CBT | = | SBN RAN RBN | = | CBB}
shields 0.35 [expr {2 * $centre - 0.35}] [list [expr {$xa + 1.5}] [expr {$xb - 1.5}]]
ports {TOPP TOPN CAT CBT SBP SBN CAB CBB RAP RBP RAN RBN TP0 TP1 TP2 TP3 TP4 TN0 TN1 TN2 TN3 TN4}

# Tie the substrate to VSS by a p-tap ring, reached from the dummy rows at the bottom and top
set ybot -4.5
set yup [expr {$ylast + $half + 1.5}]
ptapring -1.0 $ybot [expr {2 * $centre + 1.0}] $yup
foreach x $taps {
    rect m5 [expr {$x - 0.5}] $ybot [expr {$x + 0.5}] -1.0
    stack $x $ybot
}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$x0 + $k * $dx}]
    rect m5 [expr {$x - 0.5}] [expr {$yup - 2.0}] [expr {$x + 0.5}] $yup
    stack $x $yup
}
pin VSS m5 [lindex $taps 0] [expr {$ybot + 0.6}]
finish caps1

# ---- ota1 ----
# Rows from the bottom: output stage, NMOS sinks, NMOS cascodes, PMOS cascodes with the CMFB
# pair, input pair, PMOS mirrors, switches, then the CMFB and Miller capacitors. The A side
# is on the left and the B side mirrors it on the right. Every transistor row but the
# switches ends in dummies.
start ota1
set xc 68
set n sg13_lv_nmos
set p sg13_lv_pmos

set top [row $xc 1.5 {VSS OUTP OUTN V1A V1B} [list [list VSS [list \
    "$n 8 1 1 VSS VSS VSS" "$n 8 1 14 V1A OUTP VSS" "$n 8 1 14 V1B OUTN VSS e" "$n 8 1 1 VSS VSS VSS e"]]]]

# Keep M3 and M4 of a side together, bias diodes in the middle
set top [row $xc [expr {$top + 2.2}] {VSS XA XB VBN VCMG XR XD DC2 VBC} [list [list VSS [list \
    "$n 10 1 1 VSS VSS VSS" "$n 10 1 3 VBN XA VSS" "$n 8.75 1 4 VCMG XA VSS" \
    "$n 10 1 1 VBN XR VSS" "$n 8.75 1 1 VCMG XD VSS" "$n 8.75 1 1 DC2 DC2 VSS e" \
    "$n 3 2 1 VBC VBC VSS e" "$n 8.75 1 4 VCMG XB VSS e" "$n 10 1 3 VBN XB VSS e" \
    "$n 10 1 1 VSS VSS VSS e"]]]]

set top [row $xc [expr {$top + 2.2}] {VSS V1A V1B VBC XA XB VBN XR VCMG XD} [list [list VSS [list \
    "$n 8 0.5 1 VSS VSS VSS" "$n 8 0.5 8 VBC V1A XA" "$n 9.85 0.5 1 VBC VBN XR" \
    "$n 8.62 0.5 1 VBC VCMG XD e" "$n 8 0.5 8 VBC V1B XB e" "$n 8 0.5 1 VSS VSS VSS e"]]]]

# Give each PMOS cascode its own well (bulk at source); CMFB pair ABBA in a well at VSC
set top [row $xc [expr {$top + 2.2}] {VSS V1A V1B D1A D1B VCMG VC VSC DC2 VCMO} [list \
    [list D1A [list "$p 8 0.5 1 D1A D1A D1A" "$p 8 0.5 8 VSS V1A D1A" "$p 8 0.5 1 D1A D1A D1A"]] \
    [list VSC [list "$p 10 0.5 1 VSC VSC VSC" "$p 10 0.5 1 VC VCMG VSC" "$p 10 0.5 1 VCMO DC2 VSC" \
        "$p 10 0.5 1 VCMO DC2 VSC" "$p 10 0.5 1 VC VCMG VSC" "$p 10 0.5 1 VC VCMG VSC e" \
        "$p 10 0.5 1 VCMO DC2 VSC e" "$p 10 0.5 1 VCMO DC2 VSC e" "$p 10 0.5 1 VC VCMG VSC e" \
        "$p 10 0.5 1 VSC VSC VSC e"]] \
    [list D1B [list "$p 8 0.5 1 D1B D1B D1B e" "$p 8 0.5 8 VSS V1B D1B e" "$p 8 0.5 1 D1B D1B D1B e"]]]]

# Interleave the input pair ABBA in two-finger units, in its own well at VS
set units [list "$p 8 0.5 2 VS VS VS"]
foreach side {A B B A A B B A A B B A A B B A} {
    lappend units [dict get [list A "$p 8 0.5 2 INP D1A VS" B "$p 8 0.5 2 INN D1B VS"] $side]
}
lappend units "$p 8 0.5 2 VS VS VS"
set top [row $xc [expr {$top + 2.2}] {VS D1A D1B INP INN} [list [list VS $units]]]

# Mirror IB: output loads at the ends, tail in the middle
set top [row $xc [expr {$top + 2.2}] {VDDA IB VS OUTP OUTN VSC VBN VBC} [list [list VDDA [list \
    "$p 10 1 1 VDDA VDDA VDDA" "$p 10 1 18 IB OUTP VDDA" "$p 10 1 1 IB VBN VDDA" \
    "$p 10 1 1 IB IB VDDA" "$p 10 1 13 IB VS VDDA" "$p 10 1 1 IB VBC VDDA e" \
    "$p 8.75 1 2 IB VSC VDDA e" "$p 10 1 18 IB OUTN VDDA e" "$p 10 1 1 VDDA VDDA VDDA e"]]]]

# Place the CMFB switches and nulling resistors
# The CMFB capacitors share their channel, so their plates need no spines.
set top [row $xc [expr {$top + 2.2}] {VSS P1 P2 VCMO VC | TA BA | BB TB | OUTP ZA V1A | V1B ZB OUTN} \
    [list [list VSS [list "rppd V1A ZA" \
    "$n 0.5 0.13 1 P1 TA VCMO" "$n 0.5 0.13 1 P1 BA VCMO" "$n 0.5 0.13 1 P2 TA OUTP" \
    "$n 0.5 0.13 1 P2 BA VC" "$n 0.5 0.13 1 P2 BB VC e" "$n 0.5 0.13 1 P2 TB OUTN e" \
    "$n 0.5 0.13 1 P1 BB VCMO e" "$n 0.5 0.13 1 P1 TB VCMO e" "rppd V1B ZB"]]]]
set y [expr {$top + 9.35}]
foreach x {-18 -6 6 18} w {11.5 8.1 8.1 11.5} nets {{VC OUTP} {TA BA} {TB BB} {VC OUTN}} {
    capunit [expr {$xc + $x}] $y $w 6.35 {*}$nets
}

# Build each Miller capacitor from four 25 um units
# Plates wider than 30 um would need slits.
set top [expr {$y + 6.85}]
foreach level {1 2} {
    set top [tracks $top {OUTP ZA | ZB OUTN}]
    set y [expr {$top + 16.1}]
    foreach x {-41.1 -13.7 13.7 41.1} nets {{ZA OUTP} {ZA OUTP} {ZB OUTN} {ZB OUTN}} {
        capunit [expr {$xc + $x}] $y 25 13.1 {*}$nets
    }
    set top [expr {$y + 13.6}]
}

# Join the channels, A side left mirroring B side right, shared nets after a gap
set right {OUTN V1B XB D1B ZB}
set left {}
foreach net [lsort [array names reach]] {
    if {[llength $reach($net)] > 1 && $net ni $right && $net ni {OUTP V1A XA D1A ZA}} {
        lappend left $net
    }
}
spines 0.5 0.6 [list OUTP V1A XA D1A ZA | {*}$left]
spines 135.5 -0.6 $right
ports {INP INN OUTP OUTN VCMO P1 P2 IB VDDA VSS}
finish ota1

quit -noprompt
