#!/usr/bin/env tclsh
# Long records of the real-number model at tt, two runs at a time.
# Usage: records.tcl startup|ripple|load FIGURES_FILE

set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv record figures
if {$figures eq {} || ![file readable $figures]} {
    puts stderr "records: no figures file ($figures), run the model_table bench first"
    exit 2
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq {}} {
        puts stderr "records: $tool is not on the path"
        exit 2
    }
}
set outdir [file join $root build model]
file mkdir [file join $outdir run]

# POINTS
# Each point: name, amplitude (V), load (mA), trim code, run length and window start (us).
set points {}
switch -- $record {
    startup {
        # From 0 V at 2.4 V and 1 mA, settled where the 1 us means last leave 20 mV of the final level
        set columns {code settle_us vout_v ready_us}
        for {set code 0} {$code < 16} {incr code} {
            lappend points [list code$code 2.4 1 $code 150 140 [list $code]]
        }
    }
    ripple {
        # 5 mA at both amplitude ends, read over 300 us after 300 us. At 2.4 V ready comes near
        # 100 us and the output settles near 150 us.
        set columns {amp_v ripple_mv vout_v duty_pct}
        foreach amp {2.4 3.3} {
            lappend points [list amp$amp $amp 5 8 600 300 [list $amp]]
        }
    }
    load {
        # Mean output and efficiency against load at the three amplitudes, read over 250 to 400 us
        set columns {amp_v load_ma vout_v pce_pct duty_pct ripple_mv}
        foreach amp {2.4 2.85 3.3} {
            foreach load {0.5 1 2 3 4 5} {
                lappend points [list amp${amp}_load$load $amp $load 8 400 250 [list $amp $load]]
            }
        }
    }
    default {
        puts stderr "records: unknown record $record"
        exit 2
    }
}

# RUNS
proc start {point} {
    global root outdir figures
    lassign $point name amp load code stop from
    set binary [file join $outdir run $name.vvp]
    exec iverilog -g2012 -o $binary -s lskrect_model_tb \
        -P lskrect_model_tb.AMP=$amp -P lskrect_model_tb.LOAD_A=[expr {$load * 1e-3}] \
        -P lskrect_model_tb.CODE=$code \
        [file join $root model lskrect_model.sv] [file join $root model lskrect_model_tb.sv] \
        [file join $root rtl lskrect_ctrl.sv] 2>@1
    return [open "|vvp -n $binary +figures=$figures +stop_us=$stop +from_us=$from 2>@1" r]
}

proc finish {pipe name} {
    set log [read $pipe]
    if {[catch {close $pipe}]} {
        puts stderr "records: the run $name failed:\n$log"
        exit 1
    }
    return $log
}

proc figure {log name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $log -> value]} {
        puts stderr "records: no $name in the log:\n$log"
        exit 1
    }
    return $value
}

set rows {}
for {set index 0} {$index < [llength $points]} {incr index 2} {
    set batch [lrange $points $index [expr {$index + 1}]]
    set pipes {}
    foreach point $batch {
        lappend pipes [start $point]
    }
    foreach point $batch pipe $pipes {
        set log [finish $pipe [lindex $point 0]]
        set row [lindex $point 6]
        foreach column [lrange $columns [llength $row] end] {
            lappend row [figure $log $column]
        }
        lappend rows $row
    }
}

# CSV
set path [file join $outdir $record.csv]
set handle [open $path w]
puts $handle [join $columns ,]
foreach row $rows {
    puts $handle [join $row ,]
}
close $handle
puts [join $columns ,]
foreach row $rows {
    puts [join $row ,]
}
puts "written to $path"
