#!/usr/bin/env tclsh
# Model bench: block runs give the figures of model/lskrect_model.sv at this corner, the model
# runs with rtl/lskrect_ctrl.sv in Icarus, and the transistor IP runs the regulate deck at 2 and
# 5 mA. Those decks simulate ctrl at gate level (ip/ctrl.spice), because the compared figures are
# set by the loop and the power stage, not by the logic's timing.
# Usage: model.tcl ?--table?  (--table runs the bridge at 2.4, 2.85 and 3.3 V and only writes
# the figures, for the model records of the Makefile)

set root [pwd]
source [file join $root bench common.tcl]
require_env "model bench" {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_AMP}
set rundir $env(SIGNOFF_DIR)
set table_only [expr {[lindex $argv 0] eq "--table"}]
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq {}} {
        puts stderr "model bench: $tool is not on the path"
        exit 2
    }
}
foreach source {model/lskrect_model.sv model/lskrect_model_tb.sv rtl/lskrect_ctrl.sv} {
    if {![file readable [file join $root $source]]} {
        puts stderr "model bench: $source is missing"
        exit 2
    }
}

# SETTINGS
set code 8
set loads_ma {2 5}
set carrier_hz 6.78e6
set levels {0.3 0.9 1.4 1.6 1.7 1.8 1.9 2.0 2.2}
set pwm_shares {0.2 0.35 0.5 0.7}
set hold_rate 0.05e6  ;# V/s, supply ramp of the hold deck through the thresholds
if {$table_only} {
    set amps {2.4 2.85 3.3}
} else {
    set amps [list $env(SIGNOFF_AMP)]
}

# Model run: from 0 V, 300 us, read over 150 to 300 us, far past its start-up. Its ripple is read
# over the last part of that as long as the transistor window, because over 150 us the model's
# output wanders by about 1 mV more at 5 mA.
set model_stop_us 300
set model_from_us 150

proc header_at {amp} {
    global rundir env
    set text [regsub -all -line {^\.param amp=.*$} [slurp $env(SIGNOFF_HEADER)] ".param amp=$amp"]
    if {[string first ".param amp=$amp" $text] < 0} {
        error "the header of this corner sets no amplitude"
    }
    set path [file join $rundir header_[tag $amp].spice]
    spit $path $text
    return $path
}

proc tag {value} {
    return [string map {. p} $value]
}

# BRIDGE
# The bridge with both gate multiplexers and NMOS drivers on the link, vout held by a source.
# A staircase of levels in conduction, then PWM at 1 MHz with four conduction shares at 1.8 V,
# then the short. The gates follow the non-overlap of ctrl, p_off 5 ns around n_force. Each level is read over its last seven carrier periods, each PWM segment over
# its last five periods. The drivers have their own supply at the level, so that their current
# stays out of the bridge's, and the bias block has its own 1.8 V.
proc bridge_deck {amp} {
    global root rundir env levels pwm_shares carrier_hz
    set read [expr {7.0 / $carrier_hz}]
    set edge 50e-9
    set points {}
    set poff {}
    set nforce {}
    set measures {}
    set t 0.0
    set first 1
    foreach level $levels {
        if {$first} {
            lappend points 0 $level
            set t 3e-6
            set first 0
        } else {
            lappend points [expr {$t + $edge}] $level
            set t [expr {$t + 2e-6}]
        }
        lappend points $t $level
        set name lv[tag $level]
        lappend measures [list $name [expr {$t - $read}] $t]
    }
    lappend points [expr {$t + $edge}] 1.8
    lappend poff 0 0
    lappend nforce 0 0
    set index 0
    foreach share $pwm_shares {
        set start [expr {$t + 1e-6}]
        for {set k 0} {$k < 6} {incr k} {
            set on [expr {$start + $k * 1e-6 + $share * 1e-6}]
            set off [expr {$start + ($k + 1) * 1e-6}]
            lappend poff $on 0 [expr {$on + 1e-9}] 1.8 [expr {$off + 5e-9}] 1.8 [expr {$off + 6e-9}] 0
            lappend nforce [expr {$on + 5e-9}] 0 [expr {$on + 6e-9}] 1.8 $off 1.8 [expr {$off + 1e-9}] 0
        }
        set t [expr {$start + 6e-6}]
        lappend measures [list pwm$index [expr {$t - 5e-6}] $t]
        incr index
    }
    set on [expr {$t + 0.2e-6}]
    set t [expr {$on + 2e-6}]
    lappend poff $on 0 [expr {$on + 1e-9}] 1.8
    lappend nforce [expr {$on + 5e-9}] 0 [expr {$on + 6e-9}] 1.8
    lappend measures [list short [expr {$t - $read}] $t]
    lappend points $t 1.8

    set lines {}
    foreach measure $measures {
        lassign $measure name from to
        lappend lines "meas tran i_$name avg i(vsense) from=$from to=$to"
        lappend lines "meas tran d_$name avg i(vdrive) from=$from to=$to"
        lappend lines "meas tran p_$name avg pin from=$from to=$to"
        lappend lines "let fig_i = -1000 * i_$name"
        lappend lines "let fig_d = 1e6 * d_$name"
        lappend lines "let fig_p = 1000 * p_$name"
        lappend lines "echo \"bridge_$name = \$&fig_i \$&fig_d \$&fig_p\""
    }
    set body [string map [list @HEADER@ [header_at $amp] @NETLIST@ $env(SIGNOFF_NETLIST) @ROOT@ $root \
        @AMP@ $amp @LEVEL@ [join $points " "] @POFF@ [join $poff " "] @NFORCE@ [join $nforce " "] \
        @STOP@ $t @MEASURES@ [join $lines \n]] {model bridge run at amp @AMP@ V
.include @HEADER@
.include @NETLIST@

* LINK
.include @ROOT@/bench/drive.inc
.include @ROOT@/bench/link.inc
vamp lk_amp 0 {vdrv}
vinp rfp rfp_pin 0
vinn rfn rfn_pin 0

* POWER STAGE
xbridge rfp_pin rfn_pin vout gp1 gp2 gn1 gn2 nw1 nw2 0 bridge
xgmux1 p_off rfn_pin gp1 vout nw2 drive_sup 0 gmux
xgmux2 p_off rfp_pin gp2 vout nw1 drive_sup 0 gmux
xndrv1 rfp_pin gn1 n_force ib5 drive_sup 0 ndrv
xndrv2 rfn_pin gn2 n_force ib6 drive_sup 0 ndrv

* BIAS
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 bias_sup 0 bias
vbias_sup bias_sup 0 1.8
vref vref 0 0.9
rib1 ib1 0 100k
rib2 ib2 0 100k
rib3 ib3 0 100k
rib4 ib4 0 100k

* OUTPUT LEVEL
vlevel level 0 pwl(@LEVEL@)
vsense level vout 0
edrive drive_level 0 level 0 1
vdrive drive_level drive_sup 0

* GATES
vpoff p_off 0 pwl(@POFF@)
vnforce n_force 0 pwl(@NFORCE@)

.control
set num_threads=1
save v(rfp) v(rfn) i(vinp) i(vinn) i(vsense) i(vdrive)
tran 5n @STOP@ 0 5n
let pin = v(rfp) * i(vinp) + v(rfn) * i(vinn)
@MEASURES@
.endc
.end
}]
    spit [file join $rundir bridge_[tag $amp].sp] $body
}

proc bridge_figures {log} {
    global levels pwm_shares
    set result {}
    foreach level $levels {
        lappend result [bridge_line $log lv[tag $level]]
    }
    set pwm {}
    for {set index 0} {$index < [llength $pwm_shares]} {incr index} {
        lappend pwm [bridge_line $log pwm$index]
    }
    return [list $result $pwm [bridge_line $log short]]
}

proc bridge_line {log name} {
    set number {[-+0-9.eE]+}
    if {![regexp -line "^bridge_$name = ($number) ($number) ($number)\$" $log -> current drive power]} {
        error "no bridge_$name in the bridge log"
    }
    return [list $current $drive $power]
}

# SAWTOOTH AND PWM COMPARATOR
# Fed from the bias block, the comparator set at the tt operating level of vea. Read over 3 to
# 9 us: period, floor, top, clock pulse, comparator delay from the ramp crossing and supply.
proc saw_deck {} {
    global rundir env
    set body [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST)] {model saw run
.include @HEADER@
.include @NETLIST@
vsup sup 0 1.8
vsense sup vdd 0
vref vref 0 0.9
vvea vea 0 0.64
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
xsaw saw clk ib4 vdd 0 saw
xcmp saw vea pwm ib2 vdd 0 cmp
cclk clk 0 10f
cpwm pwm 0 10f
rib1 ib1 0 100k
rib3 ib3 0 100k
rib5 ib5 0 100k
rib6 ib6 0 100k
.ic v(saw)=0.45
.control
set num_threads=1
tran 1n 9u 0 1n
meas tran t_first when v(clk)=0.9 rise=1 td=3u
meas tran t_last when v(clk)=0.9 rise=5 td=3u
meas tran t_fall when v(clk)=0.9 fall=1 td=$&t_first
meas tran saw_min min v(saw) from=$&t_first to=$&t_last
meas tran saw_max max v(saw) from=$&t_first to=$&t_last
meas tran t_cross when v(saw)=0.64 rise=1 td=$&t_fall
meas tran t_pwm when v(pwm)=0.9 rise=1 td=$&t_fall
meas tran i_sup avg i(vsense) from=$&t_first to=$&t_last
let period_ns = 1e9 * (t_last - t_first) / 4
let pulse_ns = 1e9 * (t_fall - t_first)
let delay_ns = 1e9 * (t_pwm - t_cross)
let supply_ua = 1e6 * i_sup
echo "saw_period_ns = $&period_ns"
echo "saw_pulse_ns = $&pulse_ns"
echo "saw_floor_v = $&saw_min"
echo "saw_top_v = $&saw_max"
echo "cmp_delay_ns = $&delay_ns"
echo "saw_supply_ua = $&supply_ua"
.endc
.end
}]
    spit [file join $rundir saw.sp] $body
}

# ERROR AMPLIFIER
# Open loop with ready set: vfb follows vref and a small AC drive, plus a servo through a
# 1e6 s low-pass that holds vea at its tt operating level at DC. The network devices are
# copied from the ea netlist and read alone: Rz at DC, Cz and Cp at 100 kHz.
proc ea_network {} {
    global env
    set text [slurp $env(SIGNOFF_NETLIST)]
    if {![regexp {(?s)\.subckt ea .*?\n(.*?)\n\.ends} $text -> body]} {
        error "no ea subcircuit in the netlist"
    }
    set lines {}
    set count 0
    foreach line [split $body \n] {
        if {[regexp -nocase {^x(rz[0-9]+|cz[0-9]+|cp)\s+(.*)$} $line -> name rest]} {
            set words [regexp -all -inline {\S+} $rest]
            set mapped {}
            foreach word $words {
                if {[string first = $word] >= 0 || [string match sky130_* $word] || [string match {$*} $word]} {
                    lappend mapped $word
                } elseif {$word eq "vss"} {
                    lappend mapped 0
                } else {
                    lappend mapped net_$word
                }
            }
            lappend lines "xnet_$name [join $mapped { }]"
            incr count
        }
    }
    if {$count < 3} {
        error "the ea netlist has no Rz, Cz and Cp devices"
    }
    return [join $lines \n]
}

proc ea_deck {} {
    global rundir env
    set body [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @NETWORK@ [ea_network]] {model ea run
.include @HEADER@
.include @NETLIST@
vsup vdd 0 1.8
vamplifier vdd vdd_amplifier 0
vref vref 0 0.9
vready ready 0 1.8
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
rib2 ib2 0 100k
rib3 ib3 0 100k
rib4 ib4 0 100k
rib5 ib5 0 100k
rib6 ib6 0 100k
xdut vref vfb vea ready ib1 vdd_amplifier 0 ea
ccomparator vea 0 20f
vac acin 0 dc 0 ac 1
bfb vfb 0 v = 0.9 + v(lp) - 0.64 + v(acin)
rlp vea lp 1meg
clp lp 0 1

* NETWORK DEVICES
@NETWORK@
vnet_vea net_vea 0 dc 1 ac 1
vnet_integrator net_integrator 0 dc 0 ac 1
vnet_plate net_plate 0 0
vnet_vfb net_vfb 0 0

.control
set num_threads=1
op
let offset_mv = 1000 * (0.9 - v(vfb))
let vea_v = v(vea)
let supply_ua = 1e6 * i(vamplifier)
let rz_kohm = -1e-3 / i(vnet_vea)
echo "ea_offset_mv = $&offset_mv"
echo "ea_vea_v = $&vea_v"
echo "ea_supply_ua = $&supply_ua"
echo "ea_rz_kohm = $&rz_kohm"
ac dec 20 1 100meg
let gain = -v(vea) / v(acin)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1
* Gain-bandwidth from the -20 dB/decade region, because the response flattens above 4 MHz.
meas ac gain_100k find gain_db at=100k
let gbw_mhz = exp(gain_100k / 20 * ln(10)) * 0.1
echo "ea_gain_db = $&dc_gain_db"
echo "ea_gbw_mhz = $&gbw_mhz"
let cz_i = imag(i(vnet_plate))
let cp_i = imag(i(vnet_vfb))
meas ac cz_a find cz_i at=100k
meas ac cp_a find cp_i at=100k
let cz_pf = abs(cz_a) / (2 * pi * 100e3) * 1e12
let cp_pf = abs(cp_a) / (2 * pi * 100e3) * 1e12
echo "ea_cz_pf = $&cz_pf"
echo "ea_cp_pf = $&cp_pf"
.endc
.end
}]
    spit [file join $rundir ea.sp] $body
}

# DIVIDER AND HOLD
# DC at 1.8 V for the divider ratios, the Thevenin resistance at vfb (1 uA drawn from it) and
# the supply currents, then the supply ramped with the bench's reference, min(vdd/2, 0.90 V)
# through 10 kOhm and 5 pF, for the hold's thresholds. The ramp is slow (50 mV/us) through
# the ready and ovp thresholds, slower than a start-up, because the comparator's delay counts
# into the threshold read. The first ovp pulse, as ready moves the tap, is not a threshold.
proc hold_deck {code} {
    global rundir env root
    set copies {}
    set ratios {}
    for {set k 0} {$k < 16} {incr k} {
        set pins {}
        foreach bit {3 2 1 0} {
            lappend pins [expr {($k >> $bit) & 1 ? "codes" : "0"}]
        }
        lappend copies "xcode$k codes vfb_c$k hi_c$k lo_c$k [join $pins { }] 0 divider"
        lappend ratios "let ratio_c$k = v(vfb_c$k) / 1.8" "echo \"div_ratio_c$k = \$&ratio_c$k\""
    }
    set body [string map [list @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @ROOT@ $root @CODE@ $code @COPIES@ [join $copies \n] @RATIOS@ [join $ratios \n]] {model divider and hold run
.include @HEADER@
.include @NETLIST@
.param code=@CODE@
vsup vdd 0 dc 1.8 pwl(0 0 5u 1.7 11u 2.0 12u 2.0 16u 1.8 20.5u 0.9)
vdivider vdd top 0
vblocks vdd blocks 0
bref ref_src 0 v = min(max(v(vdd), 0) / 2, 0.9)
rref ref_src vref 10k
cref vref 0 5p
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd 0 bias
rib1 ib1 0 100k
rib2 ib2 0 100k
rib4 ib4 0 100k
rib5 ib5 0 100k
rib6 ib6 0 100k
xdivider top vfb tap_hi tap_lo trim3 trim2 trim1 trim0 0 divider
xcmp_rdy tap vref cmp_rdy ib3 blocks 0 cmp_rdy
xhold cmp_rdy tap_hi tap_lo tap ready ovp blocks 0 hold
ifb vfb 0 dc 0
.include @ROOT@/bench/trim_pins.inc
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* EVERY TRIM CODE
vcodes codes 0 1.8
@COPIES@
.ic v(xhold.readyq)=0 v(xhold.readyb)=0 v(ready)=0 v(ovp)=0

.control
set num_threads=1
op
let ratio = v(vfb) / 1.8
let ratio_hi = v(tap_hi) / 1.8
let ratio_lo = v(tap_lo) / 1.8
let vfb_open = v(vfb)
set vfb_open_v = "$&vfb_open"
let divider_ua = 1e6 * i(vdivider)
let blocks_ua = 1e6 * i(vblocks)
echo "div_ratio = $&ratio"
echo "div_ratio_hi = $&ratio_hi"
echo "div_ratio_lo = $&ratio_lo"
@RATIOS@
echo "div_supply_ua = $&divider_ua"
echo "hold_supply_ua = $&blocks_ua"
alter ifb dc = 1u
op
let rth_kohm = ($vfb_open_v - v(vfb)) / 1e-6 / 1e3
echo "div_rth_kohm = $&rth_kohm"
tran 2n 20.5u 0 5n
meas tran t_por when v(xhold.rst)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
* ovp rises once, at its trip, because hold enables it only 0.5 us after ready.
meas tran t_ovp_on when v(ovp)=0.9 rise=1
meas tran t_ovp_off when v(ovp)=0.9 fall=1 td=$&t_ovp_on
meas tran t_drop when v(ready)=0.9 fall=1 td=$&t_ready
meas tran por_rise_v find v(vdd) at=$&t_por
meas tran ready_v find v(vdd) at=$&t_ready
meas tran ready_vref find v(vref) at=$&t_ready
meas tran ovp_on_v find v(vdd) at=$&t_ovp_on
meas tran ovp_on_vref find v(vref) at=$&t_ovp_on
meas tran ovp_off_v find v(vdd) at=$&t_ovp_off
meas tran ovp_off_vref find v(vref) at=$&t_ovp_off
meas tran por_fall_v find v(vdd) at=$&t_drop
echo "hold_por_rise_v = $&por_rise_v"
echo "hold_por_fall_v = $&por_fall_v"
echo "hold_ready_v = $&ready_v"
echo "hold_ready_vref = $&ready_vref"
echo "hold_ovp_on_v = $&ovp_on_v"
echo "hold_ovp_on_vref = $&ovp_on_vref"
echo "hold_ovp_off_v = $&ovp_off_v"
echo "hold_ovp_off_vref = $&ovp_off_vref"
.endc
.end
}]
    spit [file join $rundir hold.sp] $body
}

# TRANSISTOR RUNS
# bench/regulate.sp under this corner's header and netlist, its preset point and load set to
# each load. Both start from generated presets (bench/settle.tcl).
proc transistor_deck {load_ma} {
    global rundir env root
    set text [slurp [file join $root bench regulate.sp]]
    foreach {pattern line} [list {^\.param preset_ma=2$} ".param preset_ma=$load_ma" \
            {^iload vout 0 dc 2m$} "iload vout 0 dc ${load_ma}m"] {
        if {[regsub -all -line $pattern $text $line text] != 1} {
            error "bench/regulate.sp has no single line matching $pattern"
        }
    }
    set deck [split $text \n]
    set body "model transistor run at $load_ma mA, bench/regulate.sp with its load and preset point set\n"
    append body ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append body [join [lrange $deck 1 end] \n]
    spit [file join $rundir transistor_${load_ma}ma.sp] $body
}

# Length of the window over which the deck reads the ripple (us)
proc transistor_window {} {
    global root
    set text [slurp [file join $root bench regulate.sp]]
    set pattern {^meas tran vout_max max v\(vout\) from=([0-9.]+)u to=([0-9.]+)u$}
    if {![regexp -line $pattern $text -> from to]} {
        error "bench/regulate.sp reads no vout_max over a window in us"
    }
    return [expr {$to - $from}]
}

# Started in the background, its output into its own log
proc transistor_start {load_ma} {
    global rundir
    transistor_deck $load_ma
    set name transistor_${load_ma}ma
    return [open [list |sh -c {ngspice -b "$1" > "$2" 2>&1} sh [file join $rundir $name.sp] \
        [file join $rundir $name.log]] r]
}

proc transistor_finish {load_ma pipe} {
    global rundir
    set log [file join $rundir transistor_${load_ma}ma.log]
    read $pipe
    if {[catch {close $pipe}]} {
        error "ngspice failed on the transistor run at $load_ma mA, see $log"
    }
    return [slurp $log]
}

# RUNS
cd $rundir
write_spiceinit $rundir $root
if {[catch {
    # The transistor runs take two cores while the block runs share a third.
    if {!$table_only} {
        foreach load $loads_ma {
            dict set transistor_pipes $load [transistor_start $load]
        }
    }

    set figures {}
    saw_deck
    set log [simulate saw]
    foreach name {saw_period_ns saw_pulse_ns saw_floor_v saw_top_v cmp_delay_ns saw_supply_ua} {
        dict set figures $name [figure $log $name]
    }
    ea_deck
    set log [simulate ea]
    foreach name {ea_offset_mv ea_vea_v ea_supply_ua ea_rz_kohm ea_gain_db ea_gbw_mhz ea_cz_pf ea_cp_pf} {
        dict set figures $name [figure $log $name]
    }
    hold_deck $code
    set log [simulate hold]
    for {set k 0} {$k < 16} {incr k} {
        dict set figures div_ratio_c$k [figure $log div_ratio_c$k]
    }
    foreach name {div_ratio div_ratio_hi div_ratio_lo div_rth_kohm div_supply_ua hold_por_rise_v \
            hold_por_fall_v hold_ready_v hold_ready_vref hold_ovp_on_v hold_ovp_on_vref hold_ovp_off_v \
            hold_ovp_off_vref hold_supply_ua} {
        dict set figures $name [figure $log $name]
    }

    set bridge {}
    foreach amp $amps {
        bridge_deck $amp
        lappend bridge $amp [bridge_figures [simulate bridge_[tag $amp]]]
    }

    if {!$table_only} {
        dict for {load pipe} $transistor_pipes {
            dict set transistor_logs $load [transistor_finish $load $pipe]
        }
    }
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# FIGURES FILE
# One "name = value" a line, in SI units, read by the model at its start.
proc derive {figures bridge} {
    global levels pwm_shares hold_rate
    set out {}
    set controller [expr {[dict get $figures saw_supply_ua] + [dict get $figures ea_supply_ua] \
        + [dict get $figures div_supply_ua] + [dict get $figures hold_supply_ua]}]
    lappend out [list controller_a [expr {$controller * 1e-6}]]
    lappend out [list saw_period_s [expr {[dict get $figures saw_period_ns] * 1e-9}]]
    lappend out [list saw_pulse_s [expr {[dict get $figures saw_pulse_ns] * 1e-9}]]
    lappend out [list saw_floor_v [dict get $figures saw_floor_v]]
    lappend out [list saw_top_v [dict get $figures saw_top_v]]
    lappend out [list cmp_delay_s [expr {[dict get $figures cmp_delay_ns] * 1e-9}]]
    lappend out [list ea_offset_v [expr {[dict get $figures ea_offset_mv] * 1e-3}]]
    lappend out [list ea_rest_v [dict get $figures ea_vea_v]]
    lappend out [list ea_gain [expr {pow(10, [dict get $figures ea_gain_db] / 20.0)}]]
    lappend out [list ea_gbw_hz [expr {[dict get $figures ea_gbw_mhz] * 1e6}]]
    lappend out [list rz_ohm [expr {[dict get $figures ea_rz_kohm] * 1e3}]]
    lappend out [list cz_f [expr {[dict get $figures ea_cz_pf] * 1e-12}]]
    lappend out [list cp_f [expr {[dict get $figures ea_cp_pf] * 1e-12}]]
    for {set k 0} {$k < 16} {incr k} {
        lappend out [list div_ratio_$k [dict get $figures div_ratio_c$k]]
    }
    lappend out [list div_ratio_hi [dict get $figures div_ratio_hi]]
    lappend out [list div_ratio_lo [dict get $figures div_ratio_lo]]
    lappend out [list div_rth_ohm [expr {[dict get $figures div_rth_kohm] * 1e3}]]
    lappend out [list por_rise_v [dict get $figures hold_por_rise_v]]
    lappend out [list por_fall_v [dict get $figures hold_por_fall_v]]
    # Ready comparator
    # Its offset and delay from the ovp crossings, rising and falling, with the tap less vref
    # at each. The ready crossing is printed as a check of the same delay.
    set crossing {}
    foreach {name tap} {ready hi ovp_on lo ovp_off lo} {
        set level [dict get $figures hold_${name}_v]
        set vref [dict get $figures hold_${name}_vref]
        dict set crossing $name [expr {[dict get $figures div_ratio_$tap] * $level - $vref}]
    }
    set on [dict get $crossing ovp_on]
    set off [dict get $crossing ovp_off]
    lappend out [list rdy_offset_v [expr {($on + $off) / 2}]]
    lappend out [list rdy_delay_s [expr {($on - $off) / 2 / ([dict get $figures div_ratio_lo] * $hold_rate)}]]
    lappend out [list rdy_delay_ready_s [expr {([dict get $crossing ready] - ($on + $off) / 2) \
        / ([dict get $figures div_ratio_hi] * $hold_rate)}]]

    lappend out [list amp_count [expr {[llength $bridge] / 2}]]
    lappend out [list level_count [llength $levels]]
    lappend out [list share_count [llength $pwm_shares]]
    set index 0
    foreach share $pwm_shares {
        lappend out [list share_$index $share]
        incr index
    }
    set index 0
    foreach level $levels {
        lappend out [list level_$index $level]
        incr index
    }
    set amp_index 0
    foreach {amp entry} $bridge {
        lassign $entry rows pwm short
        lappend out [list amp_$amp_index $amp]
        set index 0
        foreach row $rows {
            lassign $row current drive power
            lappend out [list bridge_a_${amp_index}_$index [expr {$current * 1e-3}]]
            lappend out [list bridge_w_${amp_index}_$index [expr {$power * 1e-3}]]
            lappend out [list drive_a_${amp_index}_$index [expr {$drive * 1e-6}]]
            incr index
        }
        lassign $short current drive power
        lappend out [list short_a_$amp_index [expr {$current * 1e-3}]]
        lappend out [list short_w_$amp_index [expr {$power * 1e-3}]]
        lappend out [list short_drive_a_$amp_index [expr {$drive * 1e-6}]]

        # PWM factors
        # At 1 MHz the link's envelope does not settle within a period, so the mean current of
        # a conduction share differs from that share of the steady current: less at small
        # shares, more at large ones, where the short's circulating current is released into
        # vout. Each factor is the PWM mean over the share of the steady mean at 1.8 V, the
        # short's own part taken out, for the current and for the input power.
        set steady [lindex $rows [lsearch -exact $levels 1.8]]
        set i_steady [lindex $steady 0]
        set p_steady [lindex $steady 2]
        set i_short [lindex $short 0]
        set p_short [lindex $short 2]
        set index 0
        foreach share $pwm_shares segment $pwm {
            set i_pwm [lindex $segment 0]
            set p_pwm [lindex $segment 2]
            lappend out [list gain_a_${amp_index}_$index [expr {($i_pwm - (1 - $share) * $i_short) / ($share * $i_steady)}]]
            lappend out [list gain_w_${amp_index}_$index [expr {($p_pwm - (1 - $share) * $p_short) / ($share * $p_steady)}]]
            incr index
        }
        incr amp_index
    }
    return $out
}

set derived [derive $figures $bridge]
set text ""
foreach pair $derived {
    append text "[lindex $pair 0] = [lindex $pair 1]\n"
}
spit [file join $rundir model_figures.txt] $text

# MODEL RUNS
# One Icarus run a load, side by side.
proc model_start {amp load_ma} {
    global rundir root code model_stop_us model_from_us
    set name model_${load_ma}ma
    set binary [file join $rundir $name.vvp]
    exec iverilog -g2012 -o $binary -s lskrect_model_tb \
        -P lskrect_model_tb.AMP=$amp -P lskrect_model_tb.LOAD_A=[expr {$load_ma * 1e-3}] \
        -P lskrect_model_tb.CODE=$code \
        [file join $root model lskrect_model.sv] [file join $root model lskrect_model_tb.sv] \
        [file join $root rtl lskrect_ctrl.sv] 2>@1
    return [open [list |vvp -n $binary +figures=[file join $rundir model_figures.txt] \
        +stop_us=$model_stop_us +from_us=$model_from_us +ripple_us=[transistor_window] 2>@1] r]
}

proc model_finish {load_ma pipe} {
    global rundir
    set log [read $pipe]
    set path [file join $rundir model_${load_ma}ma.log]
    spit $path $log
    if {[catch {close $pipe}]} {
        error "the model run at $load_ma mA failed, see $path"
    }
    return $log
}

# The model_table bench runs the model at 2 mA alone.
set model_loads $loads_ma
if {$table_only} {
    set model_loads 2
}
if {[catch {
    set amp [lindex $amps [expr {$table_only ? 1 : 0}]]
    foreach load $model_loads {
        dict set model_pipes $load [model_start $amp $load]
    }
    foreach load $model_loads {
        set log [model_finish $load [dict get $model_pipes $load]]
        foreach name {vout_v off_duty_pct ripple_mv} {
            dict set model $load $name [figure $log $name]
        }
        if {!$table_only} {
            set log [dict get $transistor_logs $load]
            foreach name {vout_v off_duty_pct ripple_mv} {
                dict set transistor $load $name [figure $log $name]
            }
        }
    }
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# REPORT
foreach name [dict keys $figures] {
    puts "$name = [dict get $figures $name]"
}
foreach {amp entry} $bridge {
    set rows [lindex $entry 0]
    foreach level $levels row $rows {
        puts "bridge_ma_[tag $amp]_[tag $level] = [lindex $row 0]"
    }
}
foreach pair $derived {
    if {[regexp {^(gain|rdy|controller)_} [lindex $pair 0]]} {
        puts "[lindex $pair 0] = [lindex $pair 1]"
    }
}
puts "model_vout_v = [dict get $model 2 vout_v]"
if {!$table_only} {
    puts "transistor_vout_v = [dict get $transistor 2 vout_v]"
    # The row bounds the size of the difference; its sign is printed beside it.
    set difference [expr {1000 * ([dict get $model 2 vout_v] - [dict get $transistor 2 vout_v])}]
    puts "error_mv = [format %.3f [expr {abs($difference)}]]"
    puts "signed_error_mv = [format %.3f $difference]"
}

# DUTY AND RIPPLE
# Off-duty is the share of the window in which the PWM latch holds the short, ripple the output's
# peak to peak over the window. Errors are model less transistors, the ripple's as a share of
# the transistors' figure.
foreach load $model_loads {
    set suffix ${load}ma
    puts "model_duty_pct_$suffix = [dict get $model $load off_duty_pct]"
    puts "model_ripple_mv_$suffix = [dict get $model $load ripple_mv]"
    if {$table_only} {
        continue
    }
    if {$load != 2} {
        puts "model_vout_v_$suffix = [dict get $model $load vout_v]"
        puts "transistor_vout_v_$suffix = [dict get $transistor $load vout_v]"
    }
    set duty_model [dict get $model $load off_duty_pct]
    set duty_transistor [dict get $transistor $load off_duty_pct]
    set ripple_model [dict get $model $load ripple_mv]
    set ripple_transistor [dict get $transistor $load ripple_mv]
    puts "transistor_duty_pct_$suffix = $duty_transistor"
    puts "transistor_ripple_mv_$suffix = $ripple_transistor"
    if {$ripple_transistor <= 0} {
        puts stderr "model bench: no ripple on the transistor output at $load mA"
        exit 1
    }
    puts "duty_error_pp_$suffix = [format %.3f [expr {abs($duty_model - $duty_transistor)}]]"
    puts "signed_duty_error_pp_$suffix = [format %.3f [expr {$duty_model - $duty_transistor}]]"
    puts "ripple_error_pct_$suffix = [format %.2f [expr {100 * abs($ripple_model - $ripple_transistor) / $ripple_transistor}]]"
    puts "signed_ripple_error_pct_$suffix = [format %.2f [expr {100 * ($ripple_model - $ripple_transistor) / $ripple_transistor}]]"
}
