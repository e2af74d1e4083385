#!/usr/bin/env tclsh
# Settles the regulating circuit at each point that a preset bench starts from, at one corner.
# ctrl is the gate level (ip/ctrl.spice), the view of every preset bench.
# Usage: settle.tcl ?--check?  (--check runs the tt point of regulate once from its preset)

set root [pwd]
source [file join $root bench common.tcl]
require_env "settle" {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP}
set rundir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set check [expr {[lindex $argv 0] eq "--check"}]

# POINTS
# Amplitude (V) and load (mA) of every preset start: regulate and trim at the corner's own
# amplitude and 2 mA, iq at 2.85 V and no load (tt), loadstep at both amplitude ends and 0.5 mA,
# linestep at 2.4 V and 2 mA, the model bench's second transistor run at 2.85 V and 5 mA (tt).
array set points {
    tt      {{2.85 2} {2.85 0} {2.40 0.5} {3.30 0.5} {2.40 2} {2.85 5}}
    ss_cold {{2.40 2} {2.40 0.5} {3.30 0.5}}
    ff_hot  {{3.30 2} {2.40 0.5} {3.30 0.5} {2.40 2}}
}
set check_point {2.85 2}

# Each round runs 100 us and compares the means of 60 to 80 and 80 to 100 us. At light load the
# skipping latch makes the output wander by a few mV from one 10 us window to the next, so the
# windows are 20 us long. At 0.5 mA and below the halves of a settled run still differ by up to
# 2 mV of vout and 6 mV of vea, while a preset tail moves vout by 10 mV and more. A point is
# settled when they differ by at most 3 mV of vout and 8 mV of vea, and its preset is the mean of
# both. A round starts where the last one ended.
set rounds 3
set stop_us 100
set vout_tolerance 0.003
set vea_tolerance 0.008

proc tag {amp load} {
    return [string map {. p} [format "a%.2f_l%.1f" $amp $load]]
}

# STARTING LEVELS
# From the committed presets where the point is there, else a level near the need at that load.
proc start_of {corner amp load} {
    global root
    set path [file join $root bench presets.inc]
    if {[file exists $path]} {
        foreach line [split [slurp $path] \n] {
            set first 0.60
            set integrator {}
            if {[regexp {^\* point (\S+) \S+ ([0-9.]+) ([0-9.]+) vout ([0-9.]+) vea ([0-9.]+)(?: first ([0-9.]+) integrator ([0-9.]+))?} \
                    $line -> name point_amp point_load vout vea first integrator]
                && $name eq $corner && abs($point_amp - $amp) < 0.005 && abs($point_load - $load) < 0.005} {
                if {$first eq {}} {
                    set first 0.60
                    set integrator $vea
                }
                return [list $vout $vea $first $integrator]
            }
        }
    }
    set vea [expr {$load < 0.25 ? 0.46 : $load < 1 ? 0.48 : $load < 4 ? 0.65 : 0.88}]
    return [list 1.80 $vea 0.60 $vea]
}

# DECK
proc write_deck {name header amp load vout vea first integrator stop_us} {
    global root rundir env
    set header_text [regsub -all -line {^\.param amp=.*$} [slurp $header] ".param amp=$amp"]
    if {[string first ".param amp=$amp" $header_text] < 0} {
        error "the header of this corner sets no amplitude"
    }
    spit [file join $rundir $name.header.spice] $header_text
    set from_a [expr {$stop_us - 40}]
    set from_b [expr {$stop_us - 20}]
    set body [string map [list @HEADER@ [file join $rundir $name.header.spice] \
        @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root @AMP@ $amp @LOAD@ $load \
        @VOUT@ $vout @VEA@ $vea @FIRST@ $first @INTEGRATOR@ $integrator @STOP@ ${stop_us}u @A@ ${from_a}u @B@ ${from_b}u] {settle run at amp @AMP@ V and @LOAD@ mA
.include @HEADER@
.include @NETLIST@
.param code=8

* SOURCES
.include @ROOT@/bench/drive.inc
.include @ROOT@/bench/link.inc
vamp lk_amp 0 {vdrv}
.include @ROOT@/bench/vref.inc
.include @ROOT@/bench/dut.inc
.include @ROOT@/bench/trim_pins.inc

* START
vstart_vout pre_vout 0 @VOUT@
vstart_vea pre_vea 0 @VEA@
vstart_first pre_first 0 @FIRST@
vstart_integrator pre_integrator 0 @INTEGRATOR@
.include @ROOT@/bench/preset.inc

* LOAD
iload vout 0 dc @LOAD@m

.control
set num_threads=1
save v(vout) v(xdut.vea) v(xdut.xea.first) v(xdut.xea.integrator)
tran 5n @STOP@ 0 5n
meas tran vout_a avg v(vout) from=@A@ to=@B@
meas tran vout_b avg v(vout) from=@B@ to=@STOP@
meas tran vea_a avg v(xdut.vea) from=@A@ to=@B@
meas tran vea_b avg v(xdut.vea) from=@B@ to=@STOP@
meas tran first_b avg v(xdut.xea.first) from=@A@ to=@STOP@
meas tran integrator_b avg v(xdut.xea.integrator) from=@A@ to=@STOP@
echo "vout_a = $&vout_a"
echo "vout_b = $&vout_b"
echo "vea_a = $&vea_a"
echo "vea_b = $&vea_b"
echo "first_b = $&first_b"
echo "integrator_b = $&integrator_b"
.endc
.end
}]
    spit [file join $rundir $name.sp] $body
}

# RUNS
# The points of a round run side by side, one ngspice thread each, at most PRESET_JOBS at once.
proc simulate_all {names} {
    global rundir env
    set jobs [llength $names]
    if {[info exists env(PRESET_JOBS)] && [string is integer -strict $env(PRESET_JOBS)]} {
        set jobs [expr {min($jobs, max(1, $env(PRESET_JOBS)))}]
    }
    set list [join $names \n]
    set status [catch {exec sh -c {cd "$1" && xargs -P "$2" -I NAME sh -c 'ngspice -b NAME.sp > NAME.log 2>&1' } \
        sh $rundir $jobs << $list} message]
    set results {}
    foreach name $names {
        set log [slurp [file join $rundir $name.log]]
        if {[regexp -line {^\s*Error:?.*$} $log line] || [string first "fatal error" $log] >= 0} {
            error "ngspice failed on $name: $line"
        }
        set values {}
        foreach figure {vout_a vout_b vea_a vea_b first_b integrator_b} {
            lappend values [figure $log $figure]
        }
        lappend results $name $values
    }
    if {$status} {
        error "ngspice failed in this round: $message"
    }
    return $results
}

set cwd [pwd]
cd $rundir
write_spiceinit $rundir $root
if {[catch {
    if {$check} {
        if {$corner ne "tt"} {
            error "the check point is at tt, not $corner"
        }
        lassign $check_point amp load
        lassign [start_of tt $amp $load] vout vea first integrator
        write_deck check $env(SIGNOFF_HEADER) $amp $load $vout $vea $first $integrator 55
        lassign [dict get [simulate_all check] check] vout_a vout_b vea_a vea_b
        set line [format "check %s vout %.5f vea %.5f preset_vout %.5f preset_vea %.5f" $corner \
            [expr {($vout_a + $vout_b) / 2}] [expr {($vea_a + $vea_b) / 2}] $vout $vea]
        file mkdir [file join $root build presets]
        spit [file join $root build presets check.txt] "$line\n"
        puts "vout_v = [expr {($vout_a + $vout_b) / 2}]"
    } else {
        if {![info exists points($corner)]} {
            error "no preset points at corner $corner"
        }
        set open {}
        foreach point $points($corner) {
            lassign $point amp load
            dict set state [tag $amp $load] [list $amp $load {*}[start_of $corner $amp $load]]
            lappend open [tag $amp $load]
        }
        for {set round 1} {$round <= $rounds && [llength $open] > 0} {incr round} {
            set names {}
            foreach name $open {
                lassign [dict get $state $name] amp load vout vea first integrator
                write_deck ${name}_r$round $env(SIGNOFF_HEADER) $amp $load $vout $vea $first $integrator $stop_us
                lappend names ${name}_r$round
            }
            set results [simulate_all $names]
            set still {}
            foreach name $open {
                lassign [dict get $results ${name}_r$round] vout_a vout_b vea_a vea_b first integrator
                lassign [dict get $state $name] amp load
                set vout [expr {($vout_a + $vout_b) / 2}]
                set vea [expr {($vea_a + $vea_b) / 2}]
                dict set state $name [list $amp $load $vout $vea $first $integrator [expr {$vout_b - $vout_a}] $round]
                if {abs($vout_b - $vout_a) > $vout_tolerance || abs($vea_b - $vea_a) > $vea_tolerance} {
                    lappend still $name
                }
            }
            set open $still
        }
        if {[llength $open] > 0} {
            error "not settled after $rounds rounds of $stop_us us: $open"
        }
        set lines {}
        dict for {name values} $state {
            lassign $values amp load vout vea first integrator drift round
            lappend lines [format "point %s %s %.2f %.1f vout %.5f vea %.5f first %.5f integrator %.5f drift_mv %.3f rounds %d" \
                $corner $env(SIGNOFF_TEMP) $amp $load $vout $vea $first $integrator [expr {1000 * $drift}] $round]
        }
        file mkdir [file join $root build presets]
        spit [file join $root build presets $corner.txt] "[join $lines \n]\n"
        puts "points = [llength $lines]"
    }
} message]} {
    cd $cwd
    puts stderr "settle: $message"
    exit 1
}
cd $cwd
