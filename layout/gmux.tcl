source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain gmux*.mag gmux.gds]
snap internal

# HELPERS
# Every device is contacted at the bottom of its gates only, so that the strips leave upwards on metal1.
proc device {name type w l nf} {
    load $name
    box values 0 0 0 0
    set params [list w $w l $l nf $nf topc 0]
    sky130::sky130_fd_pr__${type}_draw [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    save $name
    set pitch [expr {$l + 0.29}]
    set x0 [expr {-$nf / 2.0 * $pitch}]
    set strip [probe ndiffc,pdiffc,mvndiffc,mvpdiffc [expr {$x0 - 0.05}] -50 [expr {$x0 + 0.05}] 50]
    set gate [expr {$x0 + $pitch / 2.0}]
    set pad [probe polycont [expr {$gate - 0.05}] -50 [expr {$gate + 0.05}] 50]
    set ring [probe psubdiffcont,nsubdiffcont,mvpsubdiffcont,mvnsubdiffcont -50 -50 50 50]
    select top cell
    set bounds [lmap v [box values] {expr {$v / 200.0}}]
    return [dict create nf $nf pitch $pitch x0 $x0 \
        strip_y [expr {([lindex $strip 1] + [lindex $strip 3]) / 2.0}] \
        pad_y [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}] \
        ring_x [expr {[lindex $ring 0] + 0.085}] ring_y [expr {[lindex $ring 3] - 0.085}] \
        bounds $bounds]
}

# DEVICES
# name, generator, w, l, fingers, nets of the strips left to right, nets of the gates, net of the guard ring
set devices {
    inv_p pfet_01v8 1 0.15 1 {vdd selb} {sel} vdd
    inv_n nfet_01v8 0.5 0.15 1 {vss selb} {sel} vss
    shift_n nfet_g5v0d10v5 10 0.5 2 {short_b_hv vss short_hv} {sel selb} vss
    leak nfet_g5v0d10v5 0.42 8 1 {short_hv vss} {well} vss
    pass_n nfet_g5v0d10v5 10 0.5 1 {out in} {short_b_hv} vss
    shift_p pfet_g5v0d10v5 2 1 2 {short_b_hv well short_hv} {short_hv short_b_hv} well
    pass_p pfet_g5v0d10v5 10 0.5 4 {in out vout out in} {short_hv short_b_hv short_b_hv short_hv} well
}
# Space before each device: 4 um between the 1.8 V and 5 V devices, none between the two PMOS, whose
# wells merge. The pass NMOS stands inside a collector ring with room on both sides.
set collector_gap 1.0
set collector_width 2.0
set collector_reach [expr {$collector_gap + $collector_width}]
array set gap [list inv_p 0 inv_n 1.0 shift_n 4.0 leak 0.5 pass_n [expr {$collector_reach + 1.0}] \
    shift_p [expr {$collector_reach + 2.5}] pass_p 0]

foreach {name type w l nf strips gates ring} $devices {
    set geo($name) [device gmux_$name $type $w $l $nf]
}

# PLACEMENT
# The level shifter pairs share their middle strip (vss, well). The pass PMOS run xmtp xmop xmop xmtp
# on one diffusion, with out on the strips between them (common centroid).
load gmux
set cursor 0.0
set low 0.0
set high 0.0
foreach {name type w l nf strips gates ring} $devices {
    set bounds [dict get $geo($name) bounds]
    set x [expr {$cursor + $gap($name) - [lindex $bounds 0]}]
    box values 0 0 0 0
    getcell gmux_$name child 0 0 parent [format %.3fum $x] 0
    set at($name) $x
    set cursor [expr {$x + [lindex $bounds 2]}]
    set low [expr {min($low, [lindex $bounds 1])}]
    set high [expr {max($high, [lindex $bounds 3])}]
}

# TRACKS
# Metal2 tracks above the row take the strips and guard rings, tracks below take the gates. Each track
# runs only as far as its own drops, and short_hv and short_b_hv are kept apart: the level shifter is
# slowed by every femtofarad on them.
set top_nets {short_b_hv vdd selb vss in out vout well short_hv}
set bottom_nets {short_hv sel well selb short_b_hv}
set both {selb short_hv short_b_hv well}
set pitch 0.9
set i 0
foreach net $top_nets {
    set top($net) [expr {$high + 1.0 + $i * $pitch}]
    incr i
}
set i 0
foreach net $bottom_nets {
    set bottom($net) [expr {$low - 1.0 - $i * $pitch}]
    incr i
}

# metal1 from y1 to a track at y2, with via1 at the track; the track's span is kept in reach
proc drop {x y1 y2} {
    global reach
    shape metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
    shape metal1 [expr {$x - 0.13}] [expr {$y2 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    shape via1 [expr {$x - 0.13}] [expr {$y2 - 0.13}] [expr {$x + 0.13}] [expr {$y2 + 0.13}]
    lappend reach($y2) $x
}

# WIRING
foreach {name type w l nf strips gates ring} $devices {
    set d $geo($name)
    set x [expr {$at($name) + [dict get $d x0]}]
    set step [dict get $d pitch]
    foreach net $strips {
        drop $x [dict get $d strip_y] $top($net)
        set x [expr {$x + $step}]
    }
    set x [expr {$at($name) + [dict get $d x0] + $step / 2.0}]
    foreach net $gates {
        drop $x [dict get $d pad_y] $bottom($net)
        set x [expr {$x + $step}]
    }
    # guard ring, through an mcon at the top of its left side
    set rx [expr {$at($name) + [dict get $d ring_x]}]
    set ry [expr {[dict get $d ring_y] - 0.3}]
    shape viali [expr {$rx - 0.085}] [expr {$ry - 0.085}] [expr {$rx + 0.085}] [expr {$ry + 0.085}]
    shape metal1 [expr {$rx - 0.115}] [expr {$ry - 0.145}] [expr {$rx + 0.115}] [expr {$ry + 0.145}]
    drop $rx $ry $top($ring)
}

# PASS NMOS RINGS
# The pass NMOS takes the opposite coil terminal, which goes below ground. Its own p+ ring is strapped
# on both sides, and an n-well ring tied to vout stands between it and the level shifter's well.
# The drops cross the collector's top and bottom on metal1, so those sides are joined on li only.
proc ring {cx inner outer layer} {
    lassign $inner ix iy
    lassign $outer ox oy
    foreach {x1 y1 x2 y2} [list -$ox -$oy -$ix $oy $ix -$oy $ox $oy -$ix $iy $ix $oy -$ix -$oy $ix -$iy] {
        shape $layer [expr {$cx + $x1}] $y1 [expr {$cx + $x2}] $y2
    }
}

set d $geo(pass_n)
set cx $at(pass_n)
set rx [expr {abs([dict get $d ring_x])}]
set ry [expr {[dict get $d ring_y] - 0.3}]
foreach side {-1 1} {
    set x [expr {$cx + $side * $rx}]
    shape viali [expr {$x - 0.085}] -$ry [expr {$x + 0.085}] $ry
    shape metal1 [expr {$x - 0.13}] [expr {-$ry - 0.06}] [expr {$x + 0.13}] [expr {$ry + 0.06}]
}

lassign [dict get $d bounds] bx1 by1 bx2 by2
set inner [list [expr {$bx2 + $collector_gap}] [expr {$by2 + $collector_gap}]]
set outer [lmap v $inner {expr {$v + $collector_width}}]
set tap_inner [lmap v $inner {expr {$v + 0.5}}]
set tap_outer [lmap v $outer {expr {$v - 0.5}}]
ring $cx $inner $outer nwell
ring $cx $tap_inner $tap_outer mvnsubdiff
ring $cx [lmap v $tap_inner {expr {$v + 0.25}}] [lmap v $tap_outer {expr {$v - 0.25}}] mvnsubdiffcont
ring $cx $tap_inner $tap_outer locali
set side_y [expr {[lindex $tap_outer 1] - 0.3}]
foreach side {-1 1} {
    set x1 [expr {$cx + $side * [lindex $tap_inner 0]}]
    set x2 [expr {$cx + $side * [lindex $tap_outer 0]}]
    shape viali [expr {min($x1, $x2) + 0.25}] -$side_y [expr {max($x1, $x2) - 0.25}] $side_y
    shape metal1 [expr {min($x1, $x2)}] [expr {-$side_y - 0.06}] [expr {max($x1, $x2)}] [expr {$side_y + 0.06}]
}
drop [expr {$cx + ([lindex $tap_inner 0] + [lindex $tap_outer 0]) / 2.0}] [expr {$side_y - 0.5}] $top(vout)

# Nets with both a strip and a gate are joined past the right end of the row.
set x [expr {$cursor + 1.0}]
foreach net $both {
    drop $x $top($net) $bottom($net)
    drop $x $bottom($net) $top($net)
    set x [expr {$x + 0.8}]
}

foreach y [array names reach] {
    set xs [lsort -real $reach($y)]
    shape metal2 [expr {[lindex $xs 0] - 0.5}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.5}] [expr {$y + 0.25}]
}

# PORTS
# Each label sits at the left end of its track.
foreach net {sel in out vout well vdd vss} {
    if {[info exists top($net)]} {set y $top($net)} else {set y $bottom($net)}
    set x [lindex [lsort -real $reach($y)] 0]
    box_um [expr {$x - 0.5}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
    label $net c metal2
    port make
}

# OUTPUT
save gmux
gds write gmux
quit -noprompt
