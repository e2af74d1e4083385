package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root trim trim.tcl]

proc run_trim {args} {
    global script
    set status [catch {exec tclsh $script {*}$args} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [lindex [dict get $options -errorcode] end]
    return [list $code $output]
}

# KNOWN OFFSETS
test trim-low-24mv {24 mV low at mid-code needs three codes up} -body {
    run_trim 1.776
} -result {0 11}

test trim-high-32mv {32 mV high at mid-code needs four codes down} -body {
    run_trim 1.832
} -result {0 4}

test trim-on-target {an exact output keeps mid-code} -body {
    run_trim 1.800
} -result {0 8}

test trim-range-ends {the two ends of the 60 mV window reach the end codes} -body {
    list [lindex [run_trim 1.742] 1] [lindex [run_trim 1.862] 1]
} -result {15 0}

test trim-half-step {a reading halfway between two codes inside the range is trimmed} -body {
    run_trim 1.788
} -result {0 9}

# BAD INPUT
test trim-garbled {a garbled reading fails} -body {
    lindex [run_trim 1.8x] 0
} -result 1

test trim-text {a word fails} -body {
    lindex [run_trim abc] 0
} -result 1

test trim-empty {an empty reading fails} -body {
    lindex [run_trim ""] 0
} -result 1

test trim-missing {no reading fails} -body {
    lindex [run_trim] 0
} -result 2

test trim-out-of-range-low {an output beyond the trim range fails} -body {
    lindex [run_trim 1.60] 0
} -result 1

test trim-out-of-range-high {an output beyond the trim range fails} -body {
    lindex [run_trim 2.10] 0
} -result 1

cleanupTests
