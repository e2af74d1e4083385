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

# BANDS
# Metal3 bands repeat s rfp s rfn down the block, s being vout over the PMOS and vss over the NMOS.
# At this pitch no point of a strip is more than 21 um from a band of its own net, and no strip
# carries more than 15 % of its current on its own metal1 and metal2.
set band_count 21
set band_height 6.53
set band_gap 0.6
set band_top [expr {[dict get $geo(mp1) strip_y2] - 0.3}]
set bands {}
for {set i 0} {$i < $band_count} {incr i} {
    set y2 [expr {$band_top - $i * ($band_height + $band_gap)}]
    lappend bands [list [lindex {s rfp s rfn} [expr {$i % 4}]] [expr {$y2 - $band_height}] $y2]
}

proc band_centre {i} {
    global bands
    lassign [lindex $bands $i] kind y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# PLACEMENT
# Left to right: tie of nw1, MP1 half, MP2, MP1 half, tie of nw2, then the NMOS pair inside its
# guard and collector rings. Each tie sits across a pair of bands, so that its gate contacts land
# in the bands of their own nets (s over rfp for nw1, rfn over s for nw2).
set well_gap 2.5
set guard_width 1.5 ;# p+ added outside the generator's ring
set guard_gap 1.0
set collector_width 3.0
set collector_tap_inset 0.5
set tie_offset 3.57

set ring_outer(mn) [list 7.135 63.61]
set guard_outer [lmap v $ring_outer(mn) {expr {$v + $guard_width}}]
set collector_inner [lmap v $guard_outer {expr {$v + $guard_gap}}]
set collector_outer [lmap v $collector_inner {expr {$v + $collector_width}}]
set nmos_gap [expr {$well_gap + [lindex $collector_outer 0] - [lindex [dict get $geo(mn) bounds] 2]}]

load bridge
set cursor 0.0
set tie1_y [expr {[band_centre 4] - $tie_offset}]
set tie2_y [expr {[band_centre 15] - $tie_offset}]
foreach {inst cell y gap} [list tie1 tie $tie1_y 0 mp1a mp1 0 0 mp2 mp2 0 $well_gap \
        mp1b mp1 0 $well_gap tie2 tie $tie2_y $well_gap mn mn 0 $nmos_gap] {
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

set xn [lindex $at(mn) 0]
set x_left [edge tie1 left]
set x_right [expr {$xn + [lindex $collector_outer 0]}]
set x_vout_end [expr {$xn - [lindex $collector_inner 0] - $collector_tap_inset}]
set x_vss_start [expr {$x_vout_end + 0.6}]

# Horizontal span of a band for a net, or nothing where the band belongs to another net
proc band_span {net kind} {
    global x_left x_right x_vout_end x_vss_start
    switch -- $net {
        vout {return [expr {$kind eq "s" ? [list $x_left $x_vout_end] : {}}]}
        vss {return [expr {$kind eq "s" ? [list $x_vss_start $x_right] : {}}]}
        default {return [expr {$kind eq $net ? [list $x_left $x_right] : {}}]}
    }
}

foreach band $bands {
    lassign $band kind y1 y2
    foreach net {vout vss rfp rfn} {
        set span [band_span $net $kind]
        if {$span ne ""} {
            shape metal3 [lindex $span 0] $y1 [lindex $span 1] $y2
        }
    }
}

# via2 from metal2 to every band of net that crosses x between y1 and y2, half as wide as given
proc band_vias {net x y1 y2 {half 0.14}} {
    global bands
    set count 0
    foreach band $bands {
        lassign $band kind b1 b2
        set span [band_span $net $kind]
        if {$span eq "" || $x - $half < [lindex $span 0] || $x + $half > [lindex $span 1]} continue
        set low [expr {max($b1, $y1) + 0.3}]
        set high [expr {min($b2, $y2) - 0.3}]
        if {$high - $low < 0.28} continue
        shape via2 [expr {$x - $half}] $low [expr {$x + $half}] $high
        incr count
    }
    return $count
}

# STRIPS
# Every finger strip gets via1 and a 0.55 um metal2 strip over its whole length, and via2 to each
# band of its own net.
proc finger_strip {inst k net} {
    global at geo
    lassign $at($inst) x y cell
    set low [expr {$y + [dict get $geo($cell) strip_y1] + 0.3}]
    set high [expr {$y + [dict get $geo($cell) strip_y2] - 0.3}]
    set sx [strip_x $inst $k]
    shape metal1 [expr {$sx - 0.13}] [expr {$low - 0.06}] [expr {$sx + 0.13}] [expr {$high + 0.06}]
    shape metal2 [expr {$sx - 0.275}] [expr {$low - 0.06}] [expr {$sx + 0.275}] [expr {$high + 0.06}]
    shape via1 [expr {$sx - 0.13}] $low [expr {$sx + 0.13}] $high
    if {[band_vias $net $sx $low $high] == 0} {
        error "strip $k of $inst meets no $net band"
    }
}

# A tie strip is stacked up only where it crosses a band of its own net.
proc tie_strip {inst k net} {
    global at geo bands
    lassign $at($inst) x y cell
    set low [expr {$y + [dict get $geo($cell) strip_y1] + 0.3}]
    set high [expr {$y + [dict get $geo($cell) strip_y2] - 0.3}]
    set sx [strip_x $inst $k]
    set count 0
    foreach band $bands {
        lassign $band kind b1 b2
        if {[band_span $net $kind] eq ""} continue
        set y1 [expr {max($b1 + 0.3, $low)}]
        set y2 [expr {min($b2 - 0.3, $high)}]
        if {$y2 - $y1 < 0.5} continue
        shape metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
        shape metal2 [expr {$sx - 0.2}] [expr {$y1 - 0.06}] [expr {$sx + 0.2}] [expr {$y2 + 0.06}]
        shape via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
        shape via2 [expr {$sx - 0.14}] $y1 [expr {$sx + 0.14}] $y2
        incr count
    }
    if {$count == 0} {
        error "strip $k of $inst meets no $net band"
    }
}

# The pad is widened to the via's height so that metal1 overlaps the via by 0.1 um along x (via.5a).
proc pad_via {inst j side} {
    global at geo
    lassign $at($inst) x y cell
    set gx [gate_x $inst $j]
    set py [expr {$y + [dict get $geo($cell) pad_$side]}]
    shape metal1 [expr {$gx - 0.23}] [expr {$py - 0.13}] [expr {$gx + 0.23}] [expr {$py + 0.13}]
    via via1 $gx $py
    return [list $gx $py]
}

# gate pad of a tie up to the band of net
proc pad_up {inst j side net} {
    lassign [pad_via $inst $j $side] gx py
    shape metal2 [expr {$gx - 0.2}] [expr {$py - 0.2}] [expr {$gx + 0.2}] [expr {$py + 0.2}]
    if {[band_vias $net $gx [expr {$py - 0.44}] [expr {$py + 0.44}]] == 0} {
        error "gate $j of $inst is not under a $net band"
    }
}

# HIGH SIDE
# Even strips of each PMOS are vout, odd strips its coil terminal.
foreach {inst terminal} {mp1a rfp mp2 rfn mp1b rfp} {
    set nf [dict get $geo([lindex $at($inst) 2]) nf]
    for {set k 0} {$k <= $nf} {incr k} {
        finger_strip $inst $k [expr {$k % 2 == 0 ? "vout" : $terminal}]
    }
}

# LOW SIDE
# Fingers pair up on a drain strip, in the order MN1 MN2 MN2 MN1 MN1 MN2 MN2 MN1 (common centroid).
# Even strips are vss.
set order {1 2 2 1 1 2 2 1}
for {set k 0} {$k <= 16} {incr k 2} {
    finger_strip mn $k vss
}
for {set unit 0} {$unit < 8} {incr unit} {
    set drain [expr {2 * $unit + 1}]
    if {[lindex $order $unit] == 1} {
        finger_strip mn $drain rfp
        pad_via mn [expr {2 * $unit}] top
        pad_via mn [expr {2 * $unit + 1}] top
    } else {
        finger_strip mn $drain rfn
        pad_via mn [expr {2 * $unit}] bottom
        pad_via mn [expr {2 * $unit + 1}] bottom
    }
}

# WELL TIES
# The n+ ring of every PMOS well is strapped on metal1 along both sides, over its whole length.
# nw1 and nw2 join on metal3 lines past the ends of the fingers, nw1 below and nw2 above.
set nw_line 77.5

proc ring_strap {inst side {reach ""}} {
    global at geo
    lassign $at($inst) x y cell
    lassign [dict get $geo($cell) bounds] bx1 by1 bx2 by2
    set rx [expr {$x + $side * [dict get $geo($cell) ring_x]}]
    set y1 [expr {$y + $by1 + 0.45}]
    set y2 [expr {$y + $by2 - 0.45}]
    shape viali [expr {$rx - 0.085}] $y1 [expr {$rx + 0.085}] $y2
    set m1 [expr {$y1 - 0.06}]
    set m2 [expr {$y2 + 0.06}]
    if {$reach ne ""} {
        set m1 [expr {min($m1, $reach - 0.38)}]
        set m2 [expr {max($m2, $reach + 0.38)}]
        via via1 $rx $reach
        shape metal2 [expr {$rx - 0.2}] [expr {$reach - 0.25}] [expr {$rx + 0.2}] [expr {$reach + 0.25}]
        via via2 $rx $reach 0.28
    }
    shape metal1 [expr {$rx - 0.13}] $m1 [expr {$rx + 0.13}] $m2
    return $rx
}

set nw1_x {}
set nw2_x {}
foreach inst {mp1a mp1b} {
    foreach side {-1 1} {
        lappend nw1_x [ring_strap $inst $side -$nw_line]
    }
}
foreach side {-1 1} {
    lappend nw2_x [ring_strap mp2 $side $nw_line]
}
lappend nw1_x [ring_strap tie1 -1 -$nw_line]
ring_strap tie1 1
ring_strap tie2 -1
lappend nw2_x [ring_strap tie2 1 $nw_line]
foreach {name y xs} [list nw1 -$nw_line $nw1_x nw2 $nw_line $nw2_x] {
    set xs [lsort -real $xs]
    set line($name) [list [expr {[lindex $xs 0] - 0.4}] [expr {$y - 0.4}] [expr {[lindex $xs end] + 0.4}] [expr {$y + 0.4}]]
    shape metal3 {*}$line($name)
}

# BODY TIES
# tie1: MP3 (rfp, gate vout) and MP4 (vout, gate rfp) share their nw1 drain. tie2 mirrors it for nw2
# with vout on the left strip. The drain strip reaches its ring on a metal2 jog beside the
# opposite-net strip, which is stacked up only inside its own band.
proc jog {inst side dy} {
    global at geo
    lassign $at($inst) x y cell
    set sx [strip_x $inst 1]
    set rx [expr {$x + $side * [dict get $geo($cell) ring_x]}]
    set jy [expr {$y + $dy}]
    shape metal1 [expr {$sx - 0.13}] [expr {$jy - 0.19}] [expr {$sx + 0.13}] [expr {$jy + 0.19}]
    via via1 $sx $jy
    via via1 $rx $jy
    shape metal2 [expr {min($sx, $rx) - 0.2}] [expr {$jy - 0.2}] [expr {max($sx, $rx) + 0.2}] [expr {$jy + 0.2}]
}

tie_strip tie1 0 rfp
tie_strip tie1 2 vout
jog tie1 -1 2.0
pad_up tie1 0 top vout
pad_up tie1 1 bottom rfp
tie_strip tie2 0 vout
tie_strip tie2 2 rfn
jog tie2 1 -2.0
pad_up tie2 0 top rfn
pad_up tie2 1 bottom vout

# GUARD AND COLLECTOR RINGS
# A p+ ring tied to vss widens the generator's own ring around the NMOS pair, and an n-well ring
# tied to vout stands between it and every PMOS well. Both are strapped on metal1 all round and
# stacked up to the s bands along their left sides (the guard on both sides).
proc ring {cx inner outer layer} {
    lassign $inner ix iy
    lassign $outer ox oy
    foreach {x1 y1 x2 y2} [list -$ox -$oy -$ix $oy $ix -$oy $ox $oy -$ix $iy $ix $oy -$ix -$oy $ix -$iy] {
        shape $layer [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
    }
}

proc paint_ring {cx inner outer layer inset} {
    ring $cx [lmap v $inner {expr {$v + $inset}}] [lmap v $outer {expr {$v - $inset}}] $layer
}

# guard: p+ from the generator's ring outwards, contacts on the added width only
set guard_inner [list [expr {[lindex $ring_outer(mn) 0] - 0.29}] [expr {[lindex $ring_outer(mn) 1] - 0.29}]]
paint_ring $xn $guard_inner $guard_outer mvpsubdiff 0
paint_ring $xn $ring_outer(mn) $guard_outer mvpsubdiffcont 0.25
paint_ring $xn [lmap v $guard_inner {expr {$v - 0.09}}] $guard_outer locali 0.15
paint_ring $xn [lmap v $guard_inner {expr {$v - 0.22}}] $guard_outer viali 0.3
paint_ring $xn [lmap v $guard_inner {expr {$v - 0.22}}] $guard_outer metal1 0.24

# collector: n-well ring with an n+ tap inset in it
paint_ring $xn $collector_inner $collector_outer nwell 0
paint_ring $xn $collector_inner $collector_outer mvnsubdiff $collector_tap_inset
paint_ring $xn $collector_inner $collector_outer mvnsubdiffcont [expr {$collector_tap_inset + 0.25}]
paint_ring $xn $collector_inner $collector_outer locali $collector_tap_inset
paint_ring $xn $collector_inner $collector_outer viali [expr {$collector_tap_inset + 0.3}]
paint_ring $xn $collector_inner $collector_outer metal1 $collector_tap_inset

# stacks to the bands, clear of the gate buses at the ends of the NMOS fingers
proc side_stack {x half net reach} {
    global bands
    foreach band $bands {
        lassign $band kind b1 b2
        if {[band_span $net $kind] eq ""} continue
        set y1 [expr {max($b1 + 0.3, -$reach)}]
        set y2 [expr {min($b2 - 0.3, $reach)}]
        if {$y2 - $y1 < 0.5} continue
        shape via1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        shape metal2 [expr {$x - $half - 0.1}] [expr {$y1 - 0.1}] [expr {$x + $half + 0.1}] [expr {$y2 + 0.1}]
        shape via2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

set stack_reach [expr {[dict get $geo(mn) strip_y2] - 0.5}]
set guard_mid [expr {([lindex $guard_inner 0] + [lindex $guard_outer 0]) / 2.0}]
set collector_mid [expr {([lindex $collector_inner 0] + [lindex $collector_outer 0]) / 2.0}]
side_stack [expr {$xn - $guard_mid}] 0.4 vss $stack_reach
side_stack [expr {$xn + $guard_mid}] 0.4 vss $stack_reach
side_stack [expr {$xn - $collector_mid}] 0.6 vout $stack_reach

# GATE BUSES
# MP1 gates are taken at the top, MP2 gates at the bottom, MN1 at the top and MN2 at the bottom.
set x_nmos [edge mn left]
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

# METAL4
# vout is one plate over the PMOS. rfp, vss and rfn are straps over the NMOS, each joining the
# bands of its net through via3.
set x_plate_end [expr {$xn - [lindex $collector_outer 0] - 0.6}]
set strap_gap 0.6
set strap_width [expr {(2 * [lindex $collector_outer 0] - 2 * $strap_gap) / 3.0}]
set plate(vout) [list $x_left $x_plate_end]
set plate(rfp) [list [expr {$x_right - 3 * $strap_width - 2 * $strap_gap}] [expr {$x_right - 2 * $strap_width - 2 * $strap_gap}]]
set plate(vss) [list [expr {$x_right - 2 * $strap_width - $strap_gap}] [expr {$x_right - $strap_width - $strap_gap}]]
set plate(rfn) [list [expr {$x_right - $strap_width}] $x_right]
set plate_y [expr {[lindex $bands 0 2]}]
foreach net {vout rfp vss rfn} {
    lassign $plate($net) x1 x2
    shape metal4 $x1 -$plate_y $x2 $plate_y
    foreach band $bands {
        lassign $band kind b1 b2
        set span [band_span $net $kind]
        if {$span eq ""} continue
        set v1 [expr {max($x1, [lindex $span 0]) + 0.3}]
        set v2 [expr {min($x2, [lindex $span 1]) - 0.3}]
        shape via3 $v1 [expr {$b1 + 0.3}] $v2 [expr {$b2 - 0.3}]
    }
}

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

foreach net {vout rfp vss rfn} {
    lassign $plate($net) x1 x2
    set cx [expr {($x1 + $x2) / 2.0}]
    pin $net metal4 [expr {$cx - 1.0}] -1.0 [expr {$cx + 1.0}] 1.0
}
pin gp1 metal2 [edge mp1a left] $p_pad [expr {[edge mp1a left] + 2.0}] [expr {$p_pad + 1.5}]
pin gp2 metal2 [edge mp2 left] [expr {-$p_pad - 1.5}] [expr {[edge mp2 left] + 2.0}] -$p_pad
pin gn1 metal2 [expr {$x_right - 2.0}] $n_pad $x_right [expr {$n_pad + 1.5}]
pin gn2 metal2 [expr {$x_right - 2.0}] [expr {-$n_pad - 1.5}] $x_right -$n_pad
foreach name {nw1 nw2} {
    lassign $line($name) x1 y1 x2 y2
    pin $name metal3 $x1 $y1 [expr {$x1 + 2.0}] $y2
}

# OUTPUT
save bridge
gds write bridge
quit -noprompt
