#!/usr/bin/env tclsh

set root [pwd]
source [file join $root bench common.tcl]

set gates {}
if {[lindex $argv 0] eq "--gates"} {
    set gates [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 0} {
    puts stderr "usage: tclsh bench/logic.tcl \[--gates ROUTED_VERILOG\]"
    exit 2
}

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set rundir $env(SIGNOFF_DIR)
} else {
    set rundir [file join $root build logic]
}
file mkdir $rundir

# SOURCES
# The RTL and the real-number model, or the routed netlist of the controller on the kit's cell
# models in place of its RTL.
set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
lappend sources {*}[lsort [glob -nocomplain -directory [file join $root model] *.sv]]
set options {-g2012}
if {$gates ne {}} {
    if {![file readable $gates]} {
        fail "cannot read $gates"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources [lsearch -all -inline -not -exact $sources [file join $root rtl lskrect_ctrl.sv]]
    lappend sources $gates [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
    # A flop's unit delay of 0.1 ns stays under the testbenches' half-step sampling offset. At 1 ns
    # a dropout cleared by ready still read high at the next sample.
    lappend options -DFUNCTIONAL -DUNIT_DELAY=#0.1
}

set testbenches [lsort [glob -nocomplain -directory [file join $root bench logic] *_tb.sv]]
if {[llength $testbenches] == 0} {
    fail "no testbench in bench/logic"
}

# TESTBENCHES
# Each testbench is its own top module, named after its file, and prints reset_unknowns, failures
# or both.
set totals [dict create]
foreach testbench $testbenches {
    set top [file rootname [file tail $testbench]]
    set image [file join $rundir $top.vvp]
    if {[catch {exec iverilog {*}$options -s $top -o $image $testbench {*}$sources 2>@1} output]} {
        puts $output
        fail "$top does not compile"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    spit [file join $rundir $top.log] $output
    if {$status} {
        puts $output
        fail "$top stopped with an error"
    }
    set printed 0
    foreach name {reset_unknowns failures} {
        set values [regexp -all -inline -line "^$name = (\\d+)\$" $output]
        if {[llength $values] > 2} {
            fail "$top prints $name more than once"
        }
        if {[llength $values] == 2} {
            set value [lindex $values 1]
            puts "$top: $name = $value"
            dict incr totals $name $value
            incr printed
        }
    }
    if {$printed == 0} {
        puts $output
        fail "$top prints no reset_unknowns and no failures"
    }
}

# FIGURES
# failures is left out while no testbench checks itself, so that its row cannot pass unmeasured.
if {![dict exists $totals reset_unknowns]} {
    fail "no testbench prints reset_unknowns"
}
puts "reset_unknowns = [dict get $totals reset_unknowns]"
if {[dict exists $totals failures]} {
    puts "failures = [dict get $totals failures]"
} else {
    puts "no self-checking testbench, so no failures figure"
}
