#!/usr/bin/env tclsh
# Startup bench: bench/startup.sp with ctrl as the routed kit cells at transistor level, because
# the hand-over from the start-up preset depends on the logic's delays and thresholds.

set root [pwd]
source [file join $root bench common.tcl]
require_env "startup bench" {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set rundir $env(SIGNOFF_DIR)

# NETLIST
# The gate-level ctrl steps aside and ctrl_cells takes its name. Each line must be there exactly
# once, so a renamed cell cannot leave the gate level in place unnoticed.
proc cells_netlist {text} {
    set swaps {
        {.subckt ctrl } {.subckt ctrl_gate_level }
        {.ends ctrl} {.ends ctrl_gate_level}
        {.subckt ctrl_cells } {.subckt ctrl }
        {.ends ctrl_cells} {.ends ctrl}
    }
    set counts [lrepeat [expr {[llength $swaps] / 2}] 0]
    set lines {}
    foreach line [split $text \n] {
        set index 0
        foreach {from to} $swaps {
            if {[string match "* " $from] ? [string first $from $line] == 0 : [string trim $line] eq $from} {
                set line $to[string range $line [string length $from] end]
                lset counts $index [expr {[lindex $counts $index] + 1}]
                break
            }
            incr index
        }
        lappend lines $line
    }
    foreach {from to} $swaps count $counts {
        if {$count != 1} {
            error "the netlist holds \"[string trim $from]\" $count times, not once"
        }
    }
    return [join $lines \n]
}

# CARRIER PHASE
# bench/link.inc holds carrier_deg = 0 for runs by hand, and the last .param wins, so a row's
# phase is taken from the environment and set once more at the end of the deck. The header's own
# line is left out: a parameter defined twice before others makes ngspice lose one of those
# that follow it.
set carrier_deg 0
if {[info exists env(SIGNOFF_CARRIER_DEG)]} {
    set carrier_deg $env(SIGNOFF_CARRIER_DEG)
    if {![string is double -strict $carrier_deg]} {
        puts stderr "startup bench: carrier_deg \"$carrier_deg\" is not a number"
        exit 1
    }
}

# DECK
# bench/startup.sp as it stands, under this corner's header and the swapped netlist.
proc write_deck {} {
    global root rundir env carrier_deg
    set netlist [file join $rundir cells_netlist.spice]
    spit $netlist [cells_netlist [slurp $env(SIGNOFF_NETLIST)]]
    set header {}
    foreach line [split [slurp $env(SIGNOFF_HEADER)] \n] {
        if {![regexp -nocase {^\.param\s+carrier_deg\s*=} $line]} {
            lappend header $line
        }
    }
    set deck [split [string trimright [slurp [file join $root bench startup.sp]]] \n]
    if {[string tolower [string trim [lindex $deck end]]] ne ".end"} {
        error "bench/startup.sp does not end with .end"
    }
    set body "startup run, routed cells: [lindex $deck 0]\n* HEADER\n[join $header \n]\n.include $netlist\n"
    append body [join [lrange $deck 1 end-1] \n]
    append body "\n\n* CARRIER PHASE, LAST\n.param carrier_deg=$carrier_deg\n.end\n"
    spit [file join $rundir startup.sp] $body
}

# RUN
set cwd [pwd]
cd $rundir
write_spiceinit $rundir $root
if {[catch {
    write_deck
    set log [simulate startup]
} message]} {
    cd $cwd
    puts stderr "startup bench: $message"
    exit 1
}
cd $cwd

# FIGURES
puts "carrier_deg = $carrier_deg"
foreach name {settle_us vout_v drift_mv ready_us vout_peak_v vref_ready_v ready_low_v} {
    if {[catch {figure $log $name} value]} {
        puts stderr "startup bench: $value, see [file join $rundir startup.log]"
        exit 1
    }
    puts "$name = $value"
}
