# The gate-level view of the routed netlist for netlist.tcl --gates: one XSPICE instance for each
# output of each cell, event-driven, behind analog bridges at the ports.
source [file join $root flow liberty.tcl]

# Every delay is read at this input slew and output load (ns, pF).
set typical_slew 0.05
set typical_load 0.005
set heavy_load 0.05

set minimum_delay 1e-12  ;# XSPICE takes no zero delay
set edge_time 50e-12     ;# output bridges' ramp

# CELL FUNCTIONS
proc timing_arcs {pin types} {
    set arcs {}
    foreach timing [liberty_children $pin timing] {
        if {[liberty_attribute $timing timing_type combinational] in $types} {
            lappend arcs $timing
        }
    }
    return $arcs
}

# The slowest arc's delay at the typical point, and its slope against load (ns/pF, so kOhm)
proc arc_delay {arcs table {load {}}} {
    global typical_slew typical_load
    if {$load eq ""} {
        set load $typical_load
    }
    set delay {}
    foreach arc $arcs {
        foreach group [liberty_children $arc $table] {
            set value [liberty_lookup $group $typical_slew $load]
            if {$delay eq "" || $value > $delay} {
                set delay $value
            }
        }
    }
    return $delay
}

proc arc_resistance {arcs} {
    global typical_load heavy_load
    set slopes {}
    foreach table {cell_rise cell_fall} {
        set light [arc_delay $arcs $table]
        set heavy [arc_delay $arcs $table $heavy_load]
        if {$light ne "" && $heavy ne ""} {
            lappend slopes [expr {($heavy - $light) / ($heavy_load - $typical_load)}]
        }
    }
    if {[llength $slopes] == 0} {
        return {}
    }
    return [expr {1e3 * [tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

proc seconds {nanoseconds} {
    global minimum_delay
    if {$nanoseconds eq "" || $nanoseconds * 1e-9 < $minimum_delay} {
        return $minimum_delay
    }
    return [format %.3g [expr {$nanoseconds * 1e-9}]]
}

# Truth table in d_lut order: the first input is the least significant bit of the row.
proc truth_table {function inputs} {
    set expression [liberty_expression $function level]
    set table ""
    for {set row 0} {$row < (1 << [llength $inputs])} {incr row} {
        array unset level
        set bit 0
        foreach input $inputs {
            set level($input) [expr {($row >> $bit) & 1}]
            incr bit
        }
        append table [expr "($expression) ? 1 : 0"]
    }
    return $table
}

# A pin as an XSPICE port: a plain or inverted pin gives its own node, anything else none.
proc direct_pin {function} {
    if {[regexp {^\s*\(?\s*(!?)\s*([A-Za-z_]\w*)\s*\)?\s*$} $function -> invert pin]} {
        return [list [expr {$invert eq "!" ? "~" : ""}] $pin]
    }
    return {}
}

# Inputs, outputs and storage of one kit cell
proc cell_model {text cell} {
    set group [liberty_parse [liberty_cell_text $text $cell]]
    if {[llength [liberty_children $group latch]] > 0 || [llength [liberty_children $group statetable]] > 0} {
        error "$cell is a latch or a state table, which the gate view does not map"
    }
    set inputs [dict create]
    set outputs {}
    foreach pin [liberty_children $group pin] {
        set name [lindex $pin 1]
        switch -- [liberty_attribute $pin direction] {
            input {
                dict set inputs $name [liberty_attribute $pin capacitance 0]
            }
            output {
                set function [liberty_attribute $pin function]
                if {$function eq ""} {
                    error "$cell has no function on $name"
                }
                set logic [timing_arcs $pin {combinational combinational_rise combinational_fall}]
                set edge [timing_arcs $pin {rising_edge falling_edge}]
                set clear [timing_arcs $pin {clear}]
                set preset [timing_arcs $pin {preset}]
                lappend outputs [dict create pin $name function $function \
                    rise [arc_delay $logic cell_rise] fall [arc_delay $logic cell_fall] \
                    edge [arc_delay $edge cell_rise] edge_fall [arc_delay $edge cell_fall] \
                    clear [arc_delay $clear cell_fall] preset [arc_delay $preset cell_rise] \
                    resistance [arc_resistance [concat $logic $edge]]]
            }
            default {
                error "$cell has a pin $name of direction [liberty_attribute $pin direction]"
            }
        }
    }
    set storage {}
    foreach ff [liberty_children $group ff] {
        if {$storage ne ""} {
            error "$cell has more than one ff group"
        }
        lassign [split [lindex $ff 1] ,] state state_n
        set storage [dict create state [string trim $state "\" "] state_n [string trim $state_n "\" "]]
        foreach key {clocked_on next_state clear preset clear_preset_var1 clear_preset_var2} {
            dict set storage $key [liberty_attribute $ff $key]
        }
    }
    return [dict create inputs $inputs outputs $outputs storage $storage]
}

# GATE VIEW
proc gate_view {} {
    global cards kit_pins supplies ports directions probe_net probe_card probe_register module liberty
    global edge_time minimum_delay

    set text [liberty_read $liberty]
    set models [dict create]
    foreach card $cards {
        set cell [lindex $card 2]
        if {![dict exists $models $cell]} {
            if {[catch {cell_model $text $cell} model]} {
                fail $model
            }
            dict set models $cell $model
        }
    }

    # Port nets take a digital twin, and the analog port keeps the name.
    set used [dict create]
    foreach card $cards {
        foreach node [lindex $card 1] {
            dict set used $node 1
        }
    }
    set twins [dict create]
    foreach port [concat $ports [list $probe_register]] {
        foreach suffix {logic ratio level} {
            if {[dict exists $used ${port}_$suffix]} {
                fail "the net ${port}_$suffix of the routed netlist is taken by the gate view"
            }
        }
        dict set twins [expr {$port eq $probe_register ? $probe_net : $port}] ${port}_logic
    }
    set digital {{twins node} {expr {[dict exists $twins $node] ? [dict get $twins $node] : $node}}}

    set instances {}
    set loads [dict create]
    set drivers [dict create]
    set lut_models [dict create]
    set flop_models [dict create]
    foreach card $cards {
        lassign $card name nodes cell
        set model [dict get $models $cell]
        set short [regsub {^sky130_fd_sc_hd__} $cell ""]
        set base [string range $name 1 end]
        set pin_nodes [dict create]
        foreach pin [dict get $kit_pins $cell] node $nodes {
            if {![dict exists $supplies $pin]} {
                dict set pin_nodes $pin [apply $digital $twins $node]
            }
        }
        dict for {pin capacitance} [dict get $model inputs] {
            set node [dict get $pin_nodes $pin]
            set before [expr {[dict exists $loads $node] ? [dict get $loads $node] : 0}]
            dict set loads $node [expr {$before + $capacitance}]
        }

        # Storage
        set storage [dict get $model storage]
        if {$storage ne ""} {
            set state [dict get $storage state]
            set state_n [dict get $storage state_n]
            set clock [direct_pin [dict get $storage clocked_on]]
            set data [direct_pin [dict get $storage next_state]]
            if {$clock eq "" || $data eq ""} {
                fail "$cell clocks on [dict get $storage clocked_on] with [dict get $storage next_state], which d_dff cannot take"
            }
            set ports_of [dict create]
            foreach role {clock data} {
                lassign [set $role] invert pin
                dict set ports_of $role $invert[dict get $pin_nodes $pin]
            }

            # Set and reset
            # Where both can be asserted, the one clear_preset_var1 names wins through a d_lut.
            set clear [dict get $storage clear]
            set preset [dict get $storage preset]
            foreach role {set reset} function [list $preset $clear] {
                dict set ports_of $role NULL
                if {$function ne ""} {
                    lassign [direct_pin $function] invert pin
                    if {$pin eq ""} {
                        fail "$cell has a $role of $function, which d_dff cannot take"
                    }
                    dict set ports_of $role $invert[dict get $pin_nodes $pin]
                }
            }
            if {$clear ne "" && $preset ne ""} {
                switch -- [dict get $storage clear_preset_var1] {
                    H {set role reset; set function "($clear)&!($preset)"}
                    L {set role set; set function "($preset)&!($clear)"}
                    default {fail "$cell leaves its state [dict get $storage clear_preset_var1] under set and reset"}
                }
                set inputs [liberty_inputs $function]
                set node ${base}_$role
                dict set ports_of $role $node
                lappend instances "a${base}_$role \[[join [lmap pin $inputs {dict get $pin_nodes $pin}]]\] $node ${short}_$role"
                dict set lut_models ${short}_$role [list [truth_table $function $inputs] 0 0]
            }

            set outputs [dict create out NULL Nout NULL]
            set delays {}
            foreach output [dict get $model outputs] {
                set pin [dict get $output pin]
                if {[dict get $output function] eq $state} {
                    dict set outputs out [dict get $pin_nodes $pin]
                } elseif {[dict get $output function] eq $state_n} {
                    dict set outputs Nout [dict get $pin_nodes $pin]
                } else {
                    fail "$cell gives $pin as [dict get $output function], beside its ff"
                }
                dict set drivers [dict get $pin_nodes $pin] $output
                if {$delays eq "" && [dict get $output edge] ne "" && [dict get $output edge_fall] ne ""} {
                    set delays $output
                }
            }
            if {$delays eq ""} {
                fail "$cell has no clock arc in the Liberty"
            }
            set clock_delay [expr {([dict get $delays edge] + [dict get $delays edge_fall]) / 2.0}]
            set flop_model ${short}_flop
            set initial 0
            if {$name eq $probe_card} {
                set flop_model ${short}_$probe_register
                set initial "\{${probe_register}_ic\}"
            }
            dict set flop_models $flop_model [list [seconds $clock_delay] \
                [seconds [dict get $delays preset]] [seconds [dict get $delays clear]] $initial]
            lappend instances "a$base [dict get $ports_of data] [dict get $ports_of clock] [dict get $ports_of set]\
                [dict get $ports_of reset] [dict get $outputs out] [dict get $outputs Nout] $flop_model"
            continue
        }

        # Combinational outputs and ties
        foreach output [dict get $model outputs] {
            set pin [dict get $output pin]
            set function [dict get $output function]
            set constant [string trim $function "() "]
            set node [dict get $pin_nodes $pin]
            set instance a${base}_[string tolower $pin]
            dict set drivers $node $output
            if {$constant in {0 1}} {
                lappend instances "$instance $node [expr {$constant ? "tie_high" : "tie_low"}]"
                continue
            }
            set named [liberty_inputs $function]
            set inputs [lmap input [dict keys [dict get $model inputs]] {expr {$input in $named ? $input : [continue]}}]
            if {[llength $inputs] != [llength $named]} {
                fail "$cell gives $pin as $function, over pins it does not have"
            }
            set lut ${short}_[string tolower $pin]
            lappend instances "$instance \[[join [lmap input $inputs {dict get $pin_nodes $input}]]\] $node $lut"
            dict set lut_models $lut [list [truth_table $function $inputs] [dict get $output rise] [dict get $output fall]]
        }
    }

    # SUBCIRCUIT
    set output "* Generated by flow/netlist.tcl --gates from the routed netlist of $module (OpenROAD-flow-scripts, sky130hd) and\
        [file tail $liberty]. Do not edit.\n"
    append output "* Each delay is the slowest arc at 50 ps input slew and 5 fF load, a rough typical figure.\n"
    append output ".subckt $module [join $ports] $probe_register vdd vss params: ${probe_register}_ic=0\n"

    # Inputs
    append output "\n* INPUTS\n"
    append output "* A port reads high above half of vdd. The floor of 0.1 V on vdd keeps the ratio finite at power-up.\n"
    foreach port $ports {
        if {[dict get $directions $port] ne "input"} {
            continue
        }
        append output "b${port}_ratio ${port}_ratio 0 v = v($port, vss) / max(v(vdd, vss), 0.1)\n"
        append output "a${port}_bridge \[${port}_ratio\] \[${port}_logic\] half_vdd\n"
        if {[dict exists $loads ${port}_logic]} {
            append output "c${port} $port vss [format %.3gf [expr {1e3 * [dict get $loads ${port}_logic]}]]\n"
        }
    }

    # Cells
    append output "\n* CELLS\n"
    foreach instance $instances {
        append output "[regsub -all {\s+} $instance " "]\n"
    }

    # Outputs
    append output "\n* OUTPUTS\n"
    append output "* Each output pulls to vdd or vss through its cell's resistance, the slope of its delay against load,\n"
    append output "* so it is low and weak at a low vdd. An unknown state reads low.\n"
    foreach port [concat $ports [list $probe_register]] {
        if {$port ne $probe_register && [dict get $directions $port] ne "output"} {
            continue
        }
        set node ${port}_logic
        if {![dict exists $drivers $node]} {
            fail "no cell drives $port"
        }
        set resistance [dict get $drivers $node resistance]
        if {$resistance eq "" || $resistance <= 0} {
            fail "no drive resistance for $port in the Liberty"
        }
        set ohms [format %.0f $resistance]
        append output "a${port}_bridge \[$node\] \[${port}_level\] rail\n"
        append output "b${port}_up vdd $port i = v(${port}_level) * v(vdd, $port) / $ohms\n"
        append output "b${port}_down $port vss i = (1 - v(${port}_level)) * v($port, vss) / $ohms\n"
    }

    # Models
    append output "\n* MODELS\n"
    append output ".model half_vdd adc_bridge (in_low=0.5 in_high=0.5 rise_delay=$minimum_delay fall_delay=$minimum_delay)\n"
    append output ".model rail dac_bridge (out_low=0 out_high=1 out_undef=0 t_rise=$edge_time t_fall=$edge_time)\n"
    append output ".model tie_high d_pullup\n.model tie_low d_pulldown\n"
    foreach lut [lsort [dict keys $lut_models]] {
        lassign [dict get $lut_models $lut] table rise fall
        append output ".model $lut d_lut (table_values=\"$table\" rise_delay=[seconds $rise] fall_delay=[seconds $fall])\n"
    }
    foreach flop [lsort [dict keys $flop_models]] {
        lassign [dict get $flop_models $flop] clock set reset initial
        append output ".model $flop d_dff (clk_delay=$clock set_delay=$set reset_delay=$reset\
            rise_delay=$minimum_delay fall_delay=$minimum_delay ic=$initial)\n"
    }
    append output ".ends $module\n"
    return $output
}
