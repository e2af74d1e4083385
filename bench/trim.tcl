#!/usr/bin/env tclsh
# Trim bench: a mid-code run at tt picks the code with trim/trim.tcl. This corner or sample then
# runs at mid-code (untrimmed_v) and with that code (vout_v). At tt, and for a mismatch sample,
# which is a tt run, the first run is both. ctrl is the gate level (ip/ctrl.spice), because the
# rows read regulated levels, which the loop sets and the logic's timing does not.
# With LSKRECT_SAMPLE_SETTLE=1 (bench/presets.tcl) a mismatch sample starts from the preset of tt,
# or from where its last round ended, reads 65 to 125 us and writes where it ended to
# build/presets/sample_SEED.txt, which presets.tcl puts into bench/presets.inc.

set root [pwd]
source [file join $root bench common.tcl]
require_env "trim bench" {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS}
set rundir $env(SIGNOFF_DIR)

# TYPICAL HEADER
# The same sample (or none) on the kit's tt section at 27 C and the tt amplitude.
proc typical_header {text} {
    set text [regsub -all {parameters_fet_(ss|ff|sf|fs)\.spice} $text {parameters_fet_tt.spice}]
    set text [regsub -all {parameters_(res|cap)_(high|low)\.spice} $text {parameters_\1_nom.spice}]
    set text [regsub -all {corners/(ss|ff|sf|fs)(\.spice|/)} $text {corners/tt\2}]
    set text [regsub -all {rescap/res_(high|low)__cap_(high|low)} $text {rescap/res_typical__cap_typical}]
    set text [regsub -all -line {^\.temp .*$} $text {.temp 27}]
    set text [regsub -all -line {^\.param amp=.*$} $text {.param amp=2.85}]
    foreach needed {parameters_fet_tt corners/tt.spice res_typical__cap_typical {.temp 27}} {
        if {[string first $needed $text] < 0} {
            error "the typical header lacks $needed"
        }
    }
    return $text
}

# DECK
# A mid-code run starts from the settled preset of its corner (bench/presets.inc). A trimmed run
# starts from its own mid-code run, with the output moved by 8 mV a code and vea, the first stage
# and the integrator where that run ended. Each averages vout over its window (15 to 35 us, or 35
# to 95 us for a mismatch sample) and prints the drift across it.
proc write_deck {name header code t_from t_stop {start {}}} {
    global root rundir env
    if {$start eq {}} {
        set preset ".param preset_amp=\{amp\}\n.param preset_ma=2\n.include $root/bench/presets.inc"
    } else {
        lassign $start vout vea first integrator
        set preset "vstart_vout pre_vout 0 $vout\nvstart_vea pre_vea 0 $vea\nvstart_first pre_first 0 $first\nvstart_integrator pre_integrator 0 $integrator"
    }
    set third [expr {([string trimright $t_stop u] - [string trimright $t_from u]) / 3.0}]
    set t_first [expr {[string trimright $t_from u] + $third}]u
    set t_last [expr {[string trimright $t_stop u] - $third}]u
    set body [string map [list @ROOT@ $root @CODE@ $code @FROM@ $t_from @STOP@ $t_stop \
        @FIRST@ $t_first @LAST@ $t_last @PRESET@ $preset] {trim run
.include @HEADER@
.include @NETLIST@
.param code=@CODE@

* SOURCES
.include @ROOT@/bench/drive.inc
.include @ROOT@/bench/link.inc
vamp lk_amp 0 {vdrv}
.include @ROOT@/bench/vref.inc
.include @ROOT@/bench/dut.inc
.include @ROOT@/bench/trim_pins.inc
@PRESET@
.include @ROOT@/bench/preset.inc

* LOAD
iload vout 0 dc 2m

.control
set num_threads=1
save v(vout) v(xdut.vea) v(xdut.xea.first) v(xdut.xea.integrator)
tran 5n @STOP@ 0 5n
meas tran vout_avg avg v(vout) from=@FROM@ to=@STOP@
meas tran vout_first avg v(vout) from=@FROM@ to=@FIRST@
meas tran vout_last avg v(vout) from=@LAST@ to=@STOP@
meas tran vea_end avg v(xdut.vea) from=@LAST@ to=@STOP@
meas tran first_end avg v(xdut.xea.first) from=@LAST@ to=@STOP@
meas tran integrator_end avg v(xdut.xea.integrator) from=@LAST@ to=@STOP@
let drift_mv = 1000 * (vout_last - vout_first)
echo "vout_v = $&vout_avg"
echo "drift_mv = $&drift_mv"
echo "vea_v = $&vea_end"
echo "first_v = $&first_end"
echo "integrator_v = $&integrator_end"
echo "vout_last_v = $&vout_last"
.endc
.end
}]
    set body [string map [list @HEADER@ $header @NETLIST@ $env(SIGNOFF_NETLIST)] $body]
    spit [file join $rundir $name.sp] $body
    return [file join $rundir $name.sp]
}

# TYPICAL READING
# The mid-code run at tt is one simulation at every corner: the same deck, netlist and typical
# header, up to comments and file paths. The run at tt keeps that text and its reading beside the
# corner folders of this signoff run, and a corner that finds the same text there takes the
# reading instead of simulating it again, and says so in its mid_tt.log; one that does not, as
# when the corners run at once, simulates it. The reading is that of the same deck either way.
proc typical_text {deck header} {
    global env
    set kept {}
    foreach line [split [slurp $header] \n] {
        if {![string match {\**} $line]} {
            lappend kept $line
        }
    }
    set body [string map [list $header @HEADER@ $env(SIGNOFF_NETLIST) @NETLIST@] [slurp $deck]]
    return "[join $kept \n]\n@@\n[slurp $env(SIGNOFF_NETLIST)]\n@@\n$body\n@@\n[included_text $body]"
}

# The text of every file that a deck includes from the project, and of the files those include
proc included_text {text {depth 0}} {
    global root
    if {$depth > 4} {
        error "includes nested deeper than 4"
    }
    set found {}
    foreach {-> path} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        if {$path in {@HEADER@ @NETLIST@}} {
            continue
        }
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $root $path]
        }
        set content [slurp $path]
        append found "@@ $path\n$content\n[included_text $content [expr {$depth + 1}]]"
    }
    return $found
}

proc typical_store {deck header reading} {
    global rundir
    set base [file join [file dirname $rundir] typical_mid]
    foreach {suffix text} [list key [typical_text $deck $header] txt "vout_v = $reading\n"] {
        set part $base.$suffix.[file tail $rundir].part
        spit $part $text
        file rename -force $part $base.$suffix
    }
}

proc typical_reading {deck header} {
    global rundir
    set base [file join [file dirname $rundir] typical_mid]
    if {[file exists $base.txt] && [file exists $base.key] && [slurp $base.key] eq [typical_text $deck $header]} {
        set reading [figure [slurp $base.txt] vout_v]
        spit [file join $rundir mid_tt.log] "not simulated: the same deck ran at tt in this signoff run ($base.key)\nvout_v = $reading\n"
        return $reading
    }
    return [figure [simulate mid_tt] vout_v]
}

# SAMPLE START
# The settled vout, vea, first stage and integrator of a mismatch sample at tt, 2.85 V and 2 mA,
# from its line in bench/presets.inc (or in the point of the last round while settling). A sample
# with no line there fails the run.
proc sample_start {seed {path {}}} {
    global root
    if {$path eq {}} {
        set path [file join $root bench presets.inc]
    }
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(?:\* )?sample (\S+) vout ([0-9.]+) vea ([0-9.]+) first ([0-9.]+) integrator ([0-9.]+) } \
                $line -> name vout vea first integrator] && $name eq $seed} {
            return [list $vout $vea $first $integrator]
        }
    }
    error "$path has no settled point for sample $seed (make presets-samples)"
}

# RUNS
set cwd [pwd]
cd $rundir
write_spiceinit $rundir $root
if {[catch {
    set header [slurp $env(SIGNOFF_HEADER)]
    # A mismatch sample starts from its own settled point (bench/presets.inc), because its offsets
    # kick the output about 20 mV away from the preset of tt, which takes some 45 us to die away.
    # Its runs read 35 to 95 us: from its own point the output still falls by 1 to 3 mV over the
    # first 20 us after the release, and 60 us average the wander of the output with the carrier
    # beat. Settling a sample for make presets, it starts from the preset of tt and reads 65 to
    # 125 us.
    set run_window {15u 35u}
    set mid_start {}
    set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
    set settling [expr {[info exists env(LSKRECT_SAMPLE_SETTLE)] && $env(LSKRECT_SAMPLE_SETTLE) eq "1"}]
    if {$seed ne ""} {
        set run_window {35u 95u}
        if {$settling} {
            set mid_window {65u 125u}
            set previous [file join $root build presets sample_$seed.txt]
            if {[file exists $previous]} {
                set mid_start [sample_start $seed $previous]
            }
        } else {
            set mid_window $run_window
            set mid_start [sample_start $seed]
        }
    } else {
        set mid_window $run_window
    }
    if {$env(SIGNOFF_CORNER) eq "tt"} {
        set deck [write_deck mid $env(SIGNOFF_HEADER) 8 {*}$mid_window $mid_start]
        set mid_log [simulate mid]
        set untrimmed [figure $mid_log vout_v]
        set untrimmed_typical $untrimmed
        if {$seed eq ""} {
            typical_store $deck $env(SIGNOFF_HEADER) $untrimmed
        }
    } else {
        spit [file join $rundir header_tt.spice] [typical_header $header]
        set deck [write_deck mid_tt [file join $rundir header_tt.spice] 8 15u 35u]
        set untrimmed_typical [typical_reading $deck [file join $rundir header_tt.spice]]
        write_deck mid $env(SIGNOFF_HEADER) 8 {*}$mid_window
        set mid_log [simulate mid]
        set untrimmed [figure $mid_log vout_v]
    }
    if {$seed ne "" && $settling} {
        file mkdir [file join $root build presets]
        spit [file join $root build presets sample_$seed.txt] [format \
            "sample %s vout %.5f vea %.5f first %.5f integrator %.5f drift_mv %.3f\n" $seed \
            [figure $mid_log vout_last_v] [figure $mid_log vea_v] [figure $mid_log first_v] \
            [figure $mid_log integrator_v] [figure $mid_log drift_mv]]
    }
    set drift [figure $mid_log drift_mv]
    set code [exec tclsh [file join $root trim trim.tcl] $untrimmed_typical]
    if {$code == 8} {
        # Mid-code is the chosen code: the trimmed circuit is the one just simulated at this
        # corner or sample, so its output is that run's.
        set trimmed $untrimmed
        set trimmed_drift $drift
    } else {
        set start [list [expr {$untrimmed + 0.008 * ($code - 8)}] [figure $mid_log vea_v] \
            [figure $mid_log first_v] [figure $mid_log integrator_v]]
        write_deck trimmed $env(SIGNOFF_HEADER) $code {*}$run_window $start
        set trimmed_log [simulate trimmed]
        set trimmed [figure $trimmed_log vout_v]
        set trimmed_drift [figure $trimmed_log drift_mv]
    }
} message]} {
    puts stderr "trim bench: $message"
    exit 1
}
cd $cwd

puts "untrimmed_v = $untrimmed"
puts "untrimmed_tt_v = $untrimmed_typical"
puts "vout_v = $trimmed"
puts "code = $code"
puts "untrimmed_drift_mv = $drift"
puts "drift_mv = $trimmed_drift"
