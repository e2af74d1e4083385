#!/usr/bin/env tclsh
# Production trim: reads the output measured at mid-code (volts) and prints the trim code
# that brings it nearest the target.

namespace eval trim {
    variable target 1.80
    variable mid_code 8
    variable codes 16

    # The feedback string is top - rtop - vfb - rbase - binary segments - ground, and a set
    # bit shorts its segment. Only ratios matter, so the values are in units of rtop.
    variable rtop 1.0
    variable rstep [expr {0.008 / 0.9}]
    variable rbase [expr {1.0 - 7 * 0.008 / 0.9}]

    # Output at code c relative to mid-code, for the same reference and error.
    proc gain {code} {
        variable rtop
        variable rstep
        variable rbase
        variable mid_code
        set rlow [expr {$rbase + (15 - $code) * $rstep}]
        set rmid [expr {$rbase + (15 - $mid_code) * $rstep}]
        return [expr {(($rtop + $rlow) / $rlow) / (($rtop + $rmid) / $rmid)}]
    }

    proc pick {measured} {
        variable target
        variable codes
        if {![string is double -strict $measured]} {
            error "measured output '$measured' is not a number"
        }
        if {$measured <= 0.0 || $measured > 3.0} {
            error "measured output $measured V is outside 0 to 3 V"
        }
        set best -1
        set best_error 0.0
        for {set code 0} {$code < $codes} {incr code} {
            set error [expr {abs($measured * [gain $code] - $target)}]
            if {$best < 0 || $error < $best_error} {
                set best $code
                set best_error $error
            }
        }

        # A result on an end code that still misses by more than half a step is out of range.
        # Inside the range the steps differ slightly, so a reading halfway between two codes
        # may miss by a hair more than half of the step at mid-code, and is still in range.
        set step [expr {$measured * ([gain 9] - [gain 8])}]
        if {($best == 0 || $best == $codes - 1) && $best_error > 0.5 * $step} {
            error [format "measured output %.4f V is outside the trim range (best code %d leaves %.1f mV)" \
                $measured $best [expr {1000.0 * $best_error}]]
        }
        return $best
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: trim.tcl MEASURED_VOLTS"
        exit 2
    }
    if {[catch {trim::pick [string trim [lindex $argv 0]]} code]} {
        puts stderr "trim: $code"
        exit 1
    }
    puts $code
}
