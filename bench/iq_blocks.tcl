#!/usr/bin/env tclsh

set root [pwd]
source [file join $root bench common.tcl]
require_env "iq blocks bench" {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR}
set rundir $env(SIGNOFF_DIR)

# BLOCKS
# Every instance of lskrect but the bridge has a vdd port. The bridge has none: its current
# leaves through vout and never reaches the vdd pin.
set blocks {gmux1 gmux2 ndrv1 ndrv2 divider ea saw cmp_pwm ctrl bias cmp_rdy hold}
set unpowered {bridge}
set vout_blocks {gmux1 gmux2}
set state_blocks {ndrv1 ndrv2}  ;# also read apart in the short and in conduction
set tolerance_ua 0.05

# SPLIT NETLIST
# Each block's vdd port gets a net of its own, fed from vdd through a 0 V source. The gate
# multiplexers' vout ports and the bias outputs get sources as well, read apart from the sum.
proc split_lskrect {text} {
    global blocks unpowered vout_blocks
    if {![regexp {(?s)(\.subckt lskrect [^\n]*\n)(.*?)(\n\.ends lskrect)} $text -> head body tail]} {
        error "no lskrect subcircuit"
    }
    set body [regsub -all {\n\+} $body " "]
    set lines {}
    set sources {}
    set found {}
    set bias_outputs {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            lappend lines $line
            continue
        }
        set name [lindex $words 0]
        if {![string match -nocase x* $name]} {
            if {[lsearch -exact [lrange $words 1 end] vdd] >= 0} {
                error "$name sits on vdd outside every block"
            }
            lappend lines $line
            continue
        }
        set block [string range $name 1 end]
        set cell [lindex $words end]
        set ports [lrange $words 1 end-1]
        if {[lsearch -exact $ports vdd] < 0} {
            if {[lsearch -exact $unpowered $block] < 0} {
                error "$block has no vdd port and is not listed as unpowered"
            }
            lappend found $block
            lappend lines $line
            continue
        }
        if {[lsearch -exact $blocks $block] < 0} {
            error "$block is on vdd and not in the bench's list of blocks"
        }
        lappend found $block
        set mapped {}
        foreach port $ports {
            if {$port eq "vdd"} {
                lappend mapped vdd_$block
            } elseif {$port eq "vout" && [lsearch -exact $vout_blocks $block] >= 0} {
                lappend mapped vout_$block
            } elseif {$block eq "bias" && [regexp {^ib[0-9]+$} $port]} {
                lappend mapped ${port}_bias
                lappend bias_outputs $port
            } else {
                lappend mapped $port
            }
        }
        lappend lines "$name [join $mapped { }] $cell"
        lappend sources "vsplit_$block vdd vdd_$block 0"
        if {[lsearch -exact $vout_blocks $block] >= 0} {
            if {[lsearch -exact $ports vout] < 0} {
                error "$block has no vout port"
            }
            lappend sources "vsplit_vout_$block vout vout_$block 0"
        }
    }
    foreach block [concat $blocks $unpowered] {
        if {[lsearch -exact $found $block] < 0} {
            error "$block is missing from lskrect"
        }
    }
    if {[llength $found] != [llength [lsort -unique $found]]} {
        error "an instance name of lskrect repeats"
    }
    if {[llength $bias_outputs] == 0} {
        error "bias has no ib outputs"
    }
    foreach output $bias_outputs {
        lappend sources "vsplit_$output ${output}_bias $output 0"
    }
    set text "$head[join $lines \n]\n\n* VDD SPLIT\n[join $sources \n]$tail\n"
    return [list $text $bias_outputs]
}

# DECKS
# bench/iq.sp as it stands, and the same deck on bench/dut.inc with the split lskrect in place of
# its include, with one measure a source over the deck's own window. Both print the share of
# the window that the coil is shorted, the count of conduction intervals and the pin's current in
# each state, because with no load the latch skips periods, and the extra sources move the time
# steps and with them the skips.
proc replace_line {text pattern replacement what} {
    set lines [split $text \n]
    set hits [lsearch -all -regexp $lines $pattern]
    if {[llength $hits] != 1} {
        error "$what found [llength $hits] times, expected once"
    }
    set index [lindex $hits 0]
    set line [string map [list @LINE@ [lindex $lines $index]] $replacement]
    return [join [lreplace $lines $index $index $line] \n]
}

proc iq_deck {name title dut saves measures} {
    global root rundir env
    set deck [slurp [file join $root bench iq.sp]]
    set deck [replace_line $deck {^\.include\s+bench/dut\.inc\s*$} ".include $dut" "the dut include of bench/iq.sp"]
    set deck [replace_line $deck {^tran\s} "save [join $saves { }]\n@LINE@" "the tran line of bench/iq.sp"]
    set deck [replace_line $deck {^\.endc\s*$} "\n* $title\n[join $measures \n]\n.endc" \
        "the end of the control block of bench/iq.sp"]
    set lines [split $deck \n]
    set body "$name: [lindex $lines 0]\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append body [join [lrange $lines 1 end] \n]
    spit [file join $rundir $name.sp] $body
}

proc state_measures {states} {
    set measures {}
    foreach entry $states {
        lassign $entry figure vector
        lappend measures "let wave_${figure}_short = $vector * short_state" \
            "let wave_${figure}_conduct = $vector * (1 - short_state)" \
            "meas tran state_${figure}_short avg wave_${figure}_short from=\$&t_first to=\$&t_last" \
            "meas tran state_${figure}_conduct avg wave_${figure}_conduct from=\$&t_first to=\$&t_last" \
            "let fig_${figure}_short = 1e6 * state_${figure}_short / short_share" \
            "let fig_${figure}_conduct = 1e6 * state_${figure}_conduct / (1 - short_share)" \
            "echo \"${figure}_short_ua = \$&fig_${figure}_short\"" \
            "echo \"${figure}_conduct_ua = \$&fig_${figure}_conduct\""
    }
    return $measures
}

proc write_decks {} {
    global root rundir blocks vout_blocks state_blocks
    set dut [slurp [file join $root bench dut.inc]]
    if {![regexp -line {^\.include\s+(\S*lskrect\.spice)\s*$} $dut -> source]} {
        error "bench/dut.inc includes no lskrect netlist"
    }
    if {![regexp -line {^(x\S+)\s.*\slskrect\s*$} $dut -> instance]} {
        error "bench/dut.inc places no lskrect"
    }
    lassign [split_lskrect [slurp [file join $root $source]]] netlist bias_outputs
    spit [file join $rundir lskrect_split.spice] $netlist
    set dut [replace_line $dut {^\.include\s+\S*lskrect\.spice\s*$} \
        ".include [file join $rundir lskrect_split.spice]" "the lskrect include of bench/dut.inc"]
    spit [file join $rundir dut_split.inc] $dut

    set short_saves [list v($instance.p_off)]
    set short_measures [list "let short_state = v($instance.p_off) gt 0.9" \
        "meas tran short_share avg short_state from=\$&t_first to=\$&t_last" \
        "let fig_short_pct = 100 * short_share" \
        "echo \"short_pct = \$&fig_short_pct\"" \
        "let points = length(short_state)" \
        "let last_index = points - 1" \
        "let second_last = points - 2" \
        "let state_before = short_state\[0,\$&second_last\]" \
        "let state_after = short_state\[1,\$&last_index\]" \
        "let moments = time\[1,\$&last_index\]" \
        "let releases = (state_before gt state_after) * (moments ge t_first) * (moments le t_last)" \
        "let fig_conductions = mean(releases) * length(releases)" \
        "echo \"conductions = \$&fig_conductions\""]

    set sources {}
    foreach block $blocks {
        lappend sources [list ${block}_ua vsplit_$block]
    }
    foreach block $vout_blocks {
        lappend sources [list ${block}_vout_ua vsplit_vout_$block]
    }
    foreach output $bias_outputs {
        lappend sources [list bias_${output}_ua vsplit_$output]
    }
    set saves $short_saves
    set measures $short_measures
    foreach entry $sources {
        lassign $entry figure source
        set vector "i(v.$instance.$source)"
        lappend saves $vector
        lappend measures "meas tran split_$source avg $vector from=\$&t_first to=\$&t_last"
        lappend measures "let fig_$source = 1e6 * split_$source"
        lappend measures "echo \"$figure = \$&fig_$source\""
    }

    # Mean in each state of the coil
    set states [list [list iq i(vjoin)]]
    foreach block $state_blocks {
        lappend states [list $block i(v.$instance.vsplit_$block)]
    }
    set measures [concat $measures [state_measures $states]]
    set short_measures [concat $short_measures [state_measures [lrange $states 0 0]]]

    iq_deck iq_plain "COIL STATE" [file join $root bench dut.inc] $short_saves $short_measures
    iq_deck iq_split "BLOCK CURRENTS" [file join $rundir dut_split.inc] $saves $measures
    return $bias_outputs
}

# RUNS
# The unchanged deck takes the second core.
cd $rundir
write_spiceinit $rundir $root
if {[catch {
    set bias_outputs [write_decks]
    set plain_pipe [open "|ngspice -b [file join $rundir iq_plain.sp] 2>@1" r]
    set log [simulate iq_split]
    set plain_log [read $plain_pipe]
    spit [file join $rundir iq_plain.log] $plain_log
    if {[catch {close $plain_pipe}]} {
        error "ngspice failed on iq_plain, see [file join $rundir iq_plain.log]"
    }

    set figures {}
    foreach name {iq_ua window_us vout_v drift_mv short_pct conductions} {
        dict set figures $name [figure $log $name]
    }
    foreach name {iq_ua window_us drift_mv short_pct conductions iq_short_ua iq_conduct_ua} {
        dict set figures plain_$name [figure $plain_log $name]
    }
    set sum 0.0
    foreach block $blocks {
        set value [figure $log ${block}_ua]
        dict set figures ${block}_ua $value
        set sum [expr {$sum + $value}]
    }
    foreach block $vout_blocks {
        dict set figures ${block}_vout_ua [figure $log ${block}_vout_ua]
    }
    foreach name [concat iq $state_blocks] {
        foreach state {short conduct} {
            dict set figures ${name}_${state}_ua [figure $log ${name}_${state}_ua]
        }
    }
    set delivered 0.0
    foreach output $bias_outputs {
        set value [figure $log bias_${output}_ua]
        dict set figures bias_${output}_ua $value
        set delivered [expr {$delivered + $value}]
    }
} message]} {
    puts stderr "iq blocks bench: $message"
    exit 1
}

# REPORT
set iq [dict get $figures iq_ua]
set error_ua [expr {$sum - $iq}]
foreach name {iq_ua window_us vout_v drift_mv short_pct conductions plain_iq_ua plain_window_us plain_drift_mv \
        plain_short_pct plain_conductions plain_iq_short_ua plain_iq_conduct_ua} {
    puts "$name = [dict get $figures $name]"
}
foreach block $blocks {
    set value [dict get $figures ${block}_ua]
    puts "${block}_ua = $value"
    puts "${block}_pct = [format %.2f [expr {100.0 * $value / $iq}]]"
}
puts "sum_ua = $sum"
puts "sum_error_ua = [format %.4f $error_ua]"

# Read apart from the sum
foreach block $vout_blocks {
    puts "${block}_vout_ua = [dict get $figures ${block}_vout_ua]"
}
foreach name [concat iq $state_blocks] {
    foreach state {short conduct} {
        puts "${name}_${state}_ua = [dict get $figures ${name}_${state}_ua]"
    }
}
foreach output $bias_outputs {
    puts "bias_${output}_ua = [dict get $figures bias_${output}_ua]"
}
puts "bias_outputs_ua = $delivered"
puts "bias_own_ua = [expr {[dict get $figures bias_ua] - $delivered}]"

if {abs($error_ua) > $tolerance_ua} {
    puts stderr "iq blocks bench: the blocks sum to $sum uA against iq_ua $iq uA, more than $tolerance_ua uA apart"
    exit 1
}
