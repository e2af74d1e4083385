#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench common.tcl]

set check 0
set gates 0
while {[string match --* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        --check {set check 1}
        --gates {set gates 1}
        default {set argv {}}
    }
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh flow/netlist.tcl \[--check\] \[--gates\] ROUTED_VERILOG SPICE_FILE"
    exit 2
}
lassign $argv verilog_path spice_path

set module lskrect_ctrl
set rtl_path [file join $root rtl lskrect_ctrl.sv]
set kit_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set dropped {^sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap)_}  ;# physical cells only
set supplies {VGND vss VNB vss VPB vdd VPWR vdd}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# The latch's own short, brought out for the benches that probe or preset it
set probe_register stopped
set probe_pin Q

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

# Escaped Verilog names lose their brackets, and every name must stay apart from the others and
# from the supplies and ground.
set spice_names [dict create]

proc spice_name {name} {
    global spice_names
    set name [string trim $name "\\ "]
    set spice [string trimright [regsub -all {[^A-Za-z0-9_]+} $name _] _]
    if {[string match {_*} $name]} {
        set spice _[string trimleft $spice _]_
    }
    set key [string tolower $spice]
    if {$key in {0 gnd vdd vss} || ([dict exists $spice_names $key] && [dict get $spice_names $key] ne $name)} {
        fail "the name $name would become $spice, which is taken"
    }
    dict set spice_names $key $name
    return $spice
}

foreach path [concat [list $verilog_path $rtl_path $kit_spice] [expr {$gates ? [list $liberty] : {}}]] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# CELL PINS
# Pin order of every .subckt line of the kit's cells
set kit_pins [dict create]
foreach line [split [regsub -all {\n\+} [slurp $kit_spice] " "] \n] {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$} $line -> cell pins]} {
        dict set kit_pins $cell [regexp -all -inline {\S+} $pins]
    }
}

# PORTS
# In the order of the RTL's port list
set ports {}
set directions [dict create]
foreach {-> direction name} [regexp -all -inline -line {^\s*(input|output)\s+logic\s+(\w+)} [slurp $rtl_path]] {
    lappend ports $name
    dict set directions $name $direction
}
if {[llength $ports] == 0} {
    fail "no ports in $rtl_path"
}

# INSTANCES
set text [slurp $verilog_path]
if {![regexp "module\\s+$module\\s*\\((.*?)\\);(.*?)\\mendmodule" $text -> header body]} {
    fail "no module $module in $verilog_path"
}
set netlist_ports [lsort [regexp -all -inline {\w+} $header]]
if {$netlist_ports ne [lsort $ports]} {
    fail "the ports of $verilog_path ($netlist_ports) are not those of the RTL"
}
if {[regexp {\massign\M} $body]} {
    fail "$verilog_path joins nets by assign, which a subcircuit cannot hold"
}

set cards {}
set names {}
set probe_net {}
set statements [regexp -all -inline {(?:sky130_fd_sc_hd__\w+)\s+(?:\\\S+|\w+)\s*\([^;]*\)\s*;} $body]
set declared [regexp -all -line {^\s*sky130_\w+\s} $body]
if {[llength $statements] != $declared} {
    fail "read [llength $statements] of $declared cell instances in $verilog_path"
}
foreach statement $statements {
    regexp {^(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*;$} $statement -> cell instance connections
    if {[regexp $dropped $cell]} {
        continue
    }
    if {![dict exists $kit_pins $cell]} {
        fail "$cell of $instance is not in $kit_spice"
    }
    set name x[spice_name $instance]
    if {[dict exists $names [string tolower $name]]} {
        fail "two instances are named $name"
    }
    dict set names [string tolower $name] 1
    set nets [dict create]
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*((?:\\\S+\s)|[^)]*?)\s*\)} $connections] {
        if {[regexp {'} $net]} {
            fail "$instance ties $pin to a constant"
        }
        dict set nets $pin [spice_name $net]
    }
    set nodes {}
    foreach pin [dict get $kit_pins $cell] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $nets $pin] && [dict get $nets $pin] ne ""} {
            lappend nodes [dict get $nets $pin]
        } else {
            lappend nodes [spice_name nc_${instance}_$pin]  ;# unconnected, such as a dummy clock load's output
        }
    }
    foreach pin [dict keys $nets] {
        if {$pin ni [dict get $kit_pins $cell]} {
            fail "$cell has no pin $pin"
        }
    }
    if {[regexp "^\\\\?$probe_register\\$" $instance] && [dict exists $nets $probe_pin]} {
        if {$probe_net ne ""} {
            fail "two registers are named $probe_register"
        }
        set probe_net [dict get $nets $probe_pin]
        set probe_card $name
    }
    lappend cards [list $name $nodes $cell $instance]
}
if {$probe_net eq ""} {
    fail "no register $probe_register in $verilog_path"
}
if {$probe_net in $ports} {
    fail "the register $probe_register drives a port directly"
}

# SUBCIRCUIT
# The probe is a port of its own, named after the register whatever the flow named its net.
if {$gates} {
    source [file join $root flow gates.tcl]
    set output [gate_view]
    set remedy "make ctrl-gates"
} else {
    # The transistor view is named apart from the gate-level lskrect_ctrl, because both are cells
    # of one sign-off netlist.
    set output "* Generated by flow/netlist.tcl from the routed netlist of $module (OpenROAD-flow-scripts, sky130hd). Do not edit.\n"
    append output ".subckt ${module}_cells [join $ports] $probe_register vdd vss\n"
    foreach card $cards {
        lassign $card name nodes cell
        set nodes [lmap node $nodes {expr {$node eq $probe_net ? $probe_register : $node}}]
        append output "$name [join $nodes] $cell\n"
    }
    append output ".ends ${module}_cells\n"
    set remedy "make ctrl-logic"
}

if {$check} {
    if {![file readable $spice_path]} {
        fail "cannot read $spice_path"
    }
    if {[slurp $spice_path] ne $output} {
        fail "$spice_path differs from the netlist that $verilog_path gives: run $remedy"
    }
    puts "netlist: $spice_path matches $verilog_path"
} else {
    spit $spice_path $output
    puts "netlist: wrote $spice_path ([llength $cards] cells)"
}
