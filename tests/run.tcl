#!/usr/bin/env tclsh
# Runs the short tests and closes with one line of counts.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set passed 0
set failed 0
set failures {}

# TCLTEST FILES
foreach script [lsort [glob -directory $here *_test.tcl]] {
    set status [catch {exec tclsh $script 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr failed
        lappend failures "[file tail $script]: no tcltest summary"
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$fail > 0 || $skip > 0} {
        lappend failures "[file tail $script]: $fail failed, $skip skipped"
    }
}

# DRIVE POINT
# One point of the generated drive, re-run at tt, must land within 2% of its amplitude.
set status [catch {exec tclsh [file join $root bench drive.tcl] --check 2.85 2>@1} output]
puts $output
if {$status == 0} {
    incr passed
} else {
    incr failed
    lappend failures "drive point 2.85 V"
}

# PRESET POINT
# The tt point of regulate, run again from its generated preset for 55 us, must hold its output within 3 mV
# and vea within 10 mV of the table.
set status [catch {exec tclsh [file join $root bench presets.tcl] --check 2>@1} output]
puts $output
if {$status == 0} {
    incr passed
} else {
    incr failed
    lappend failures "preset point tt 2.85 V 2 mA"
}

foreach failure $failures {
    puts "FAILED: $failure"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
