source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain bridge*.mag bridge.gds]
snap internal

# HELPERS
# square via of side size centred on x y
proc via {layer x y {size 0.26}} {
    set h [expr {$size / 2.0}]
    shape $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc device {name type params} {
    load $name
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save $name
}

# Strip k of an nf-finger device sits at (k - nf/2) pitches from its centre, gate j half a pitch right of strip j.
proc geometry {name nf l} {
    load $name
    set pitch [expr {$l + 0.29}]
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set strip [probe mvndiffc,mvpdiffc [expr {$x0 - 0.05}] -500 [expr {$x0 + 0.05}] 500]
    set gate [expr {$x0 + $pitch / 2.0}]
    set top [probe polycont [expr {$gate - 0.05}] 0 [expr {$gate + 0.05}] 500]
    set bottom [probe polycont [expr {$gate - 0.05}] -500 [expr {$gate + 0.05}] 0]
    set ring [probe mvnsubdiffcont,mvpsubdiffcont -500 -500 500 500]
    select top cell
    set bounds [lmap v [box values] {expr {$v / 200.0}}]
    return [dict create nf $nf pitch $pitch x0 $x0 \
        strip_y1 [lindex $strip 1] strip_y2 [lindex $strip 3] \
        pad_top [expr {([lindex $top 1] + [lindex $top 3]) / 2.0}] \
        pad_bottom [expr {([lindex $bottom 1] + [lindex $bottom 3]) / 2.0}] \
        ring_x [expr {[lindex $ring 2] - 0.085}] bounds $bounds]
}

# DEVICES
# Fingers of 150 and 125 um keep the extracted netlist small. MP1 is split in two halves either side of MP2
# because the two PMOS sit in separate wells (nw1, nw2).
set pfet_w 150
set nfet_w 125
device bridge_mp1 pfet_g5v0d10v5 [list w $pfet_w l 0.5 nf 4]
device bridge_mp2 pfet_g5v0d10v5 [list w $pfet_w l 0.5 nf 8]
device bridge_mn nfet_g5v0d10v5 [list w $nfet_w l 0.5 nf 16]
device bridge_tie pfet_g5v0d10v5 {w 10 l 0.5 nf 2}

set geo(mp1) [geometry bridge_mp1 4 0.5]
set geo(mp2) [geometry bridge_mp2 8 0.5]
set geo(mn) [geometry bridge_mn 16 0.5]
set geo(tie) [geometry bridge_tie 2 0.5]

# PLACEMENT
# Left to right: tie of nw1, MP1 half, MP2, MP1 half, tie of nw2, then the NMOS pair.
set tie_y 39.0
set well_gap 2.5
set nmos_gap 4.0

load bridge
set cursor 0.0
foreach {inst cell y gap} [list tie1 tie $tie_y 0 mp1a mp1 0 0 mp2 mp2 0 $well_gap \
        mp1b mp1 0 $well_gap tie2 tie -$tie_y $well_gap mn mn 0 $nmos_gap] {
    set bounds [dict get $geo($cell) bounds]
    set x [expr {$cursor + $gap - [lindex $bounds 0]}]
    box values 0 0 0 0
    getcell bridge_$cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    set at($inst) [list $x $y $cell]
    set cursor [expr {$x + [lindex $bounds 2]}]
}

proc strip_x {inst k} {
    global at geo
    lassign $at($inst) x y cell
    return [expr {$x + [dict get $geo($cell) x0] + $k * [dict get $geo($cell) pitch]}]
}

proc gate_x {inst j} {
    global at geo
    return [expr {[strip_x $inst $j] + [dict get $geo([lindex $at($inst) 2]) pitch] / 2.0}]
}

proc edge {inst side} {
    global at geo
    lassign $at($inst) x y cell
    set bounds [dict get $geo($cell) bounds]
    return [expr {$x + [lindex $bounds [expr {$side eq "left" ? 0 : 2}]]}]
}

# via stack from a strip to the band between y1 and y2
proc strip_via {inst k y1 y2} {
    global at geo
    lassign $at($inst) x y cell
    set low [expr {max($y1, $y + [dict get $geo($cell) strip_y1]) + 0.3}]
    set high [expr {min($y2, $y + [dict get $geo($cell) strip_y2]) - 0.3}]
    set sx [strip_x $inst $k]
    shape metal1 [expr {$sx - 0.13}] [expr {$low - 0.06}] [expr {$sx + 0.13}] [expr {$high + 0.06}]
    shape via1 [expr {$sx - 0.13}] $low [expr {$sx + 0.13}] $high
}

# The pad is widened to the via's height so that metal1 overlaps the via by 0.1 um along x (via.5a).
proc pad_via {inst j side} {
    global at geo
    lassign $at($inst) x y cell
    set gx [gate_x $inst $j]
    set py [expr {$y + [dict get $geo($cell) pad_$side]}]
    shape metal1 [expr {$gx - 0.23}] [expr {$py - 0.13}] [expr {$gx + 0.23}] [expr {$py + 0.13}]
    via via1 $gx $py
}

# mcon and via1 on both sides of a guard ring, between y1 and y2
proc ring_tie {inst y1 y2} {
    global at geo
    lassign $at($inst) x y cell
    set rx [dict get $geo($cell) ring_x]
    foreach side {-1 1} {
        set cx [expr {$x + $side * $rx}]
        shape viali [expr {$cx - 0.085}] [expr {$y1 + 0.06}] [expr {$cx + 0.085}] [expr {$y2 - 0.06}]
        shape metal1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
        shape via1 [expr {$cx - 0.13}] [expr {$y1 + 0.05}] [expr {$cx + 0.13}] [expr {$y2 - 0.05}]
    }
}

# BANDS
# Metal2 bands cross every finger, and each strip is tied by via1 to the band of its own net.
set x_left [edge tie1 left]
set x_pmos [edge tie2 right]
set x_nmos [edge mn left]
set x_right [edge mn right]
set p_top [expr {[dict get $geo(mp1) strip_y2] - 0.4}]
set n_top [expr {[dict get $geo(mn) strip_y2] - 0.3}]

set band(vout_top) [list $x_left 41.0 $x_pmos $p_top]
set band(nw1) [list $x_left 38.5 $x_pmos 39.5]
set band(rfp) [list $x_left 1.0 $x_right 37.0]
set band(rfn) [list $x_left -37.0 $x_right -1.0]
set band(nw2) [list $x_left -39.5 $x_pmos -38.5]
set band(vout_bottom) [list $x_left -$p_top $x_pmos -41.0]
set band(vss_top) [list $x_nmos 41.0 $x_right $n_top]
set band(vss_bottom) [list $x_nmos -$n_top $x_right -41.0]
foreach name [array names band] {
    shape metal2 {*}$band($name)
}

proc band_y {name} {
    global band
    return [list [lindex $band($name) 1] [lindex $band($name) 3]]
}

# HIGH SIDE
# Even strips of each PMOS are vout, odd strips its coil terminal.
foreach {inst terminal} {mp1a rfp mp2 rfn mp1b rfp} {
    set nf [dict get $geo([lindex $at($inst) 2]) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            strip_via $inst $k {*}[band_y vout_top]
            strip_via $inst $k {*}[band_y vout_bottom]
        } else {
            strip_via $inst $k {*}[band_y $terminal]
        }
    }
}
foreach inst {mp1a mp1b tie1} {
    ring_tie $inst {*}[band_y nw1]
}
foreach inst {mp2 tie2} {
    ring_tie $inst {*}[band_y nw2]
}

# BODY TIES
# tie1: MP3 (rfp, gate vout) and MP4 (vout, gate rfp) share their nw1 drain. tie2 mirrors it for nw2
# with vout on the left strip, so that each gate contact lands in the band of its own net.
strip_via tie1 0 {*}[band_y rfp]
strip_via tie1 1 {*}[band_y nw1]
strip_via tie1 2 {*}[band_y vout_top]
pad_via tie1 0 top
pad_via tie1 1 bottom
strip_via tie2 0 {*}[band_y vout_bottom]
strip_via tie2 1 {*}[band_y nw2]
strip_via tie2 2 {*}[band_y rfn]
pad_via tie2 0 top
pad_via tie2 1 bottom

# LOW SIDE
# Fingers pair up on a drain strip, in the order MN1 MN2 MN2 MN1 MN1 MN2 MN2 MN1 (common centroid).
# Even strips are vss.
set order {1 2 2 1 1 2 2 1}
for {set k 0} {$k <= 16} {incr k 2} {
    strip_via mn $k {*}[band_y vss_top]
    strip_via mn $k {*}[band_y vss_bottom]
}
for {set unit 0} {$unit < 8} {incr unit} {
    set drain [expr {2 * $unit + 1}]
    if {[lindex $order $unit] == 1} {
        strip_via mn $drain {*}[band_y rfp]
        pad_via mn [expr {2 * $unit}] top
        pad_via mn [expr {2 * $unit + 1}] top
    } else {
        strip_via mn $drain {*}[band_y rfn]
        pad_via mn [expr {2 * $unit}] bottom
        pad_via mn [expr {2 * $unit + 1}] bottom
    }
}
ring_tie mn {*}[band_y vss_top]
ring_tie mn {*}[band_y vss_bottom]

# GATE BUSES
# MP1 gates are taken at the top, MP2 gates at the bottom, MN1 at the top and MN2 at the bottom.
set p_pad [expr {[dict get $geo(mp1) pad_top] - 0.13}]
set n_pad [expr {[dict get $geo(mn) pad_top] - 0.13}]
shape metal2 [edge mp1a left] $p_pad [edge mp1b right] [expr {$p_pad + 1.5}]
shape metal2 [edge mp2 left] [expr {-$p_pad - 1.5}] [edge mp2 right] -$p_pad
shape metal2 $x_nmos $n_pad $x_right [expr {$n_pad + 1.5}]
shape metal2 $x_nmos [expr {-$n_pad - 1.5}] $x_right -$n_pad
for {set j 0} {$j < 4} {incr j} {
    pad_via mp1a $j top
    pad_via mp1b $j top
}
for {set j 0} {$j < 8} {incr j} {
    pad_via mp2 $j bottom
}

# STRAPS
# Metal3 joins the two vout bands over MP2 and the two vss bands over the NMOS pair.
foreach {inst top bottom} {mp2 vout_top vout_bottom mn vss_top vss_bottom} {
    set cx [lindex $at($inst) 0]
    lassign [band_y $top] y1 y2
    shape metal3 [expr {$cx - 2.0}] -$y2 [expr {$cx + 2.0}] $y2
    shape via2 [expr {$cx - 1.8}] [expr {$y1 + 0.3}] [expr {$cx + 1.8}] [expr {$y2 - 0.3}]
    shape via2 [expr {$cx - 1.8}] [expr {-$y2 + 0.3}] [expr {$cx + 1.8}] [expr {-$y1 - 0.3}]
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set x_vout [lindex $at(mp2) 0]
set x_vss [lindex $at(mn) 0]
pin rfp metal2 [expr {$x_right - 2.0}] 17.0 $x_right 21.0
pin rfn metal2 [expr {$x_right - 2.0}] -21.0 $x_right -17.0
pin vout metal3 [expr {$x_vout - 2.0}] -2.0 [expr {$x_vout + 2.0}] 2.0
pin gp1 metal2 [edge mp1a left] $p_pad [expr {[edge mp1a left] + 2.0}] [expr {$p_pad + 1.5}]
pin gp2 metal2 [edge mp2 left] [expr {-$p_pad - 1.5}] [expr {[edge mp2 left] + 2.0}] -$p_pad
pin gn1 metal2 [expr {$x_right - 2.0}] $n_pad $x_right [expr {$n_pad + 1.5}]
pin gn2 metal2 [expr {$x_right - 2.0}] [expr {-$n_pad - 1.5}] $x_right -$n_pad
pin nw1 metal2 $x_left 38.5 [expr {$x_left + 2.0}] 39.5
pin nw2 metal2 $x_left -39.5 [expr {$x_left + 2.0}] -38.5
pin vss metal3 [expr {$x_vss - 2.0}] -2.0 [expr {$x_vss + 2.0}] 2.0

# OUTPUT
save bridge
gds write bridge
quit -noprompt
