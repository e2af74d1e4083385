# lskrect

lskrect is a regulating LSK rectifier, a hard analog macro in SKY130 for an inductively powered
implant. It rectifies the secondary coil of a 6.78 MHz link and delivers a trimmed 1.80 V into
100 nF with no regulator after it. The bridge's own switches are gated once per 1 MHz period
between conduction and a short of the secondary, and the duty of that gating holds the output.
Each change of state moves the load that the primary coil sees, so the reader can watch its
coil current and learn whether it sends too much or too little power (load-shift keying). The
technique follows "A Novel Wireless Power and Data Transmission AC to DC Converter for an
Implantable Device" (Liu and Tang, Section II).

```
          rfp ──┬──────────────────────────────┐
   coil   117p  │   bridge (5 V devices)        │── vout ──┬── 100 nF, load
          rfn ──┴──  MP1 MP2  MN1 MN2  MP3-6    │          │
                     ▲   ▲     ▲   ▲   nw1 nw2  │         vdd (joined to vout outside)
               gmux1 ┘   └ gmux2  ndrv1 ndrv2   │          │
                 ▲ p_off         ▲ n_force       │   divider (trim[3:0]) ── vfb, taps
                 └──── ctrl ─────┘◄── pwm ◄── cmp_pwm ◄── saw, vea ◄── ea ◄── vfb, vref
                        ▲   ▲   ▲
                     clk│   │   └ ovp ◄── hold ◄── cmp_rdy ◄── tap, vref
                       saw  └ ready ◄──┘   (por, ready latch)
                               bias ◄── vref
```

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 198a7c8, held to two cores
(`taskset -c 0,1`) with an empty HOME (CI of commit 198a7c8 below). Its verdicts were SIGNOFF
OPEN for lskrect and bridge and SIGNOFF PASS for gmux and ready: every row of lskrect is met
except bridge_overlap, model_ripple_2ma, startup_time_hot_phase, startup_time_cold, startup_drift_cold and the drift of
mismatch sample 1 in trim_untrimmed_drift_mismatch and trim_drift_mismatch, and the planted fault
saw_cap_digit is not caught by the row that it names; all of these are listed in
`signoff/pending` with their figures and causes. doc/datasheet.rst lists every row with its
figure. The bridge and the gate multiplexers are simulated from their extracted layouts in every
row, and every other block from its transistor schematic with junction areas.

The startup bench simulates ctrl as the routed kit cells of rtl/lskrect_ctrl.sv at transistor
level (ip/ctrl_cells.spice around ip/ctrl_logic.spice), because the hand-over from the start-up
preset follows the logic's delays and thresholds, and it reads startup_time and startup_level
against the settled output of the same run (the mean of 80 to 100 us). Every other
whole-circuit bench simulates the gate-level view of the same routed netlist (XSPICE digital
models in ip/ctrl_gates.spice with delays from the tt Liberty, the deadtime delay at transistor
level), and says in its first lines why none of its rows depends on the logic's timing.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typ, PWM short duty at tt, 2 mA | 5 to 95 % | 62.6 % | tt | met |
| function, PWM short duty, 2 mA | 5 to 95 % | 59.1 to 69.1 % | all corners | met |
| vout_untrimmed, output at mid-code | 1.74 to 1.86 V | 1.7997 to 1.8013 V | all corners | met |
| vout_untrimmed_mismatch, 8 samples | 1.74 to 1.86 V | 1.7963 to 1.8038 V | tt | met |
| vout_trimmed, after a tt trim | 1.78 to 1.82 V | 1.8003 to 1.8010 V | all corners | met |
| vout_trimmed_mismatch, 8 samples | 1.78 to 1.82 V | 1.7963 to 1.8038 V | tt | met |
| ripple at 5 mA | at most 60 mV | 29.1 mV | ss_cold, 3.3 V | met |
| load_regulation, 0.5 to 5 mA | at most 5 mV/mA | 0.96 mV/mA | ss_cold, 3.3 V | met |
| loop_stability, second extremum | at most 25 % | 2.1 % | ff_hot, 2.4 V | met |
| line_regulation, 2.4 to 3.3 V at 2 mA | at most 20 mV | 2.64 mV | ff_hot | met |
| vgs_max, any 5 V device | at most 5.0 V | 2.99 V | ss_cold, 3.3 V | met |
| startup_time, 2.4 V, 1 mA, routed cells, against the settled output | at most 40 us | 34 to 37.5 us | all corners | met |
| startup_time_hot, the same at 85 C, carrier at 0 degrees | at most 40 us | 33 and 39.5 us | tt and ss at 85 C | met at this phase |
| startup_time_hot_phase, ss at 85 C with the carrier at 90, 180 and 270 degrees | at most 40 us | 51.5 to 53 us | ss at 85 C | pending |
| startup_time_cold, the same at -20 C | at most 40 us | 34.5 and 47.5 us | tt and ff at -20 C | pending |
| startup_level, mean of 80 to 100 us | 1.74 to 1.86 V | 1.7977 to 1.7987 V | all corners | met |
| startup_level_hot, startup_level_hot_phase, startup_level_cold | 1.74 to 1.86 V | 1.7966 to 1.8033 V | tt, ss at 85 C (ss at four phases); tt, ff at -20 C | met |
| quiescent, no load, regulating | at most 220 uA | 123.7 uA | tt | met |
| efficiency at 5 mA (stretch) | at least 55 % | 72.7 % | tt, 3.3 V | met |
| lsk_depth (stretch) | at least 20 % | 54.9 % | tt | met |
| vout_peak_loadstep (own row) | at most 1.95 V | 1.914 V | ff_hot, 3.3 V | met |
| ready_held_loadstep (own row) | at least 1.2 V | 1.553 V | ff_hot, 2.4 V | met |
| nonoverlap_in, at ctrl's outputs (own row) | 2 to 10 ns | 3.36 to 6.39 ns | all corners | met |
| nonoverlap_out, at ctrl's outputs (own row) | 2 to 10 ns | 4.15 to 6.01 ns | all corners | met |
| bridge_overlap, vout less a PMOS gate while the NMOS on its terminal is on, 5 mA, 3.3 V (own row) | at most 0.41 V | 0.787 to 1.491 V | all corners | pending |
| regulate_drift, trim_drift, trim_untrimmed_drift (own rows) | -3 to 3 mV | -0.94 to 1.41 mV | all corners | met |
| iq_drift (own row) | -3 to 3 mV | 0.29 mV | tt | met |
| linestep_drift (own row) | -3 to 3 mV | -2.90 to -1.25 mV | all corners | met |
| loadstep_drift (own row) | -3 to 3 mV | -1.22 to 1.48 mV | all corners | met |
| startup_drift, across 80 to 100 us (own row) | -3 to 3 mV | -0.70 to 1.95 mV | all corners | met |
| startup_drift_hot, startup_drift_hot_phase (own rows) | -3 to 3 mV | -2.86 to 0.61 mV | ss and tt at 85 C (ss at four phases) | met |
| startup_drift_cold (own row) | -3 to 3 mV | 7.15 and -0.92 mV | tt and ff at -20 C | pending |
| trim_untrimmed_drift_mismatch (own row) | -3 to 3 mV | -8.15 to 1.45 mV | tt, 8 samples | pending (sample 1) |
| trim_drift_mismatch (own row) | -3 to 3 mV | -8.15 to 1.45 mV | tt, 8 samples | pending (sample 1) |
| ea_follower_ringing (own row) | at most 25 % | 9.7 % | tt | met |
| ea_preset_ringing (own row) | at most 25 % | 8.3 % | ff_hot | met |
| bias_loop_ringing (own row) | at most 25 % | 3.0 % | ff_hot | met |
| bias_level (own row) | 90 to 110 % | 101.9 % | all corners | met |
| bias_startup (own row) | at most 20 us | 18.5 us | ss_cold | met |
| bias_supply_low, share at vdd 1.0 V (own row) | at least 50 % | 96.4 % | ss_cold | met |
| bias_supply_min, bias_supply_max, 1.4 to 1.95 V (own rows) | 90 to 110 % | 99.7 to 102.5 % | all corners | met |
| saw_startup (own row) | at most 20 us | 10.0 us | ss_cold | met |
| saw_frequency (own row) | 0.75 to 1.25 MHz | 0.859 to 1.053 MHz | all corners | met |
| ndrv_turn_off, fed from the bias block (own row) | at most 5 ns | 4.24 ns | ff_hot | met |
| ndrv_current (own row) | at most 25 uA | 14.7 uA | ff_hot | met |
| deadtime_rise (own row) | 2 to 10 ns | 3.18 to 6.07 ns | all corners | met |
| deadtime_fall (own row) | 2 to 10 ns | 3.54 to 5.79 ns | all corners | met |
| por_rise, power-on threshold rising (own row) | 1.35 to 1.70 V | 1.405 to 1.590 V | all corners | met |
| por_fall, power-on threshold falling (own row) | 1.0 to 1.40 V | 1.133 to 1.273 V | all corners | met |
| por_rise_mismatch, por_fall_mismatch, 8 samples (own rows) | as above | 1.486 to 1.516 V and 1.202 to 1.210 V | tt | met |
| model_agreement, size of the difference of the model's and the transistors' mean outputs, 2 mA | at most 15 mV | 1.30 mV (model lower) | tt | met |
| model_duty_2ma, model_duty_5ma, off-duty of the model less that of the transistors (own rows) | at most 2 pp | 1.47 pp and 0.89 pp | tt | met |
| model_ripple_2ma, model's ripple against the transistors' (own row) | at most 25 % | 29.6 % (13.9 against 19.8 mV) | tt | pending |
| model_ripple_5ma (own row) | at most 25 % | 20.1 % (17.8 against 22.3 mV) | tt | met |
| logic_reset, unknown outputs after reset | at most 0 | 0 | RTL | met |
| flow_violations, route and DRC | at most 0 | 0 | routed logic | met |
| flow_setup_slack, 5 % derate | at least 0 ns | 2.352 ns | ss_n40C_1v60 | met |
| flow_hold_slack, 5 % derate | at least 0 ns | 0.223 ns | ff_n40C_1v95 | met |
| logic_bench, failures of bench/logic/ctrl_tb.sv on the model | at most 0 | 0 | RTL | met |

The drift rows are met except trim_untrimmed_drift_mismatch and trim_drift_mismatch at mismatch
sample 1 and startup_drift_cold at tt and -20 C, where the output wanders by several mV with the
beat of the free-running PWM clock against the carrier (signoff/pending, ripple-beat;
doc/design_notes.rst, Sample 1 on the beat). loadstep reads its 5 mA window 115 us after the
step, once the recovery has ended, and each mismatch sample of the trim bench starts from its own
settled point and reads 35 to 95 us (doc/design_notes.rst, Drift after a kick). The load-step
bench ends 8 us after the 5 to 0.5 mA release, and copies of its decks run to 260 us show the
output above 1.86 V for 38 to 64 us and not settled 100 us after the release; that stands in
signoff/pending (release-watch). The planted
faults ea_inputs_swapped, ctrl_nforce_or and saw_mirror_unit are caught by function_typ,
logic_bench and saw_frequency. The loop crosses over at 29 to 35 kHz on an average plant, above
the 20 kHz that the specification names, and that stands in signoff/pending (loop-crossover)
after four attempts. Until ready, the integrator is held halfway between a replica of the
ramp's floor and 0.35 of vdd, which lands it near its need only where the clock runs near 1 MHz.
Where the clock runs far from it the integrator leaves its clamp 70 to 100 mV over its need and
start-up misses 40 us: at ss and 85 C (0.70 MHz) it takes 51.5 to 53 us at three of four carrier
phases and 39.5 us at the fourth, at ff and -20 C (1.38 MHz) 47.5 us, and at ff and 27 C, which
no row runs, 46.5 us (signoff sim startup on the working tree of commit 198a7c8, extracted bridge
and gmux, routed cells, other blocks schematic; the integrator's excess from scratch runs with it
written out) (signoff/pending, startup_time_hot* and startup_time_cold;
doc/design_notes.rst, Start-up at the ends of the temperature range, and Start-up at ss and 85 C
over the carrier's phase).

The bridge and the gate multiplexer are drawn (layout/, `make layout`) with guard and collector
rings and metal over the whole of every finger, and have configurations of their own,
signoff/bridge.toml and signoff/gmux.toml. Both pass DRC and LVS, and the planted well fault of
the bridge fails LVS. Their rows are read on the extracted netlists in the same run:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| bridge_drop, at 26 mA | at most 0.25 V | 0.398 to 0.411 V | all corners | pending |
| gmux_delay, sel to the PMOS gate | at most 10 ns | 7.93 to 9.26 ns | all corners | met |

signoff/ready.toml reads the ready decision on the blocks as wired in lskrect (divider, bias,
cmp_rdy, hold and ea, schematic) while vdd ramps from 0 to 2 V in 200 us and the reference
tracks min(vdd/2, 0.90 V), at tt, ss_cold, ff_hot, ss at 85 C with high, typical and low R and C,
and the four crossings of the design review, and on 8 mismatch samples at tt:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| ready_supply, vdd at which ready sets | at least 1.80 V | 1.8200 to 1.8211 V | ten corners | met |
| ready_supply_mismatch | at least 1.80 V | 1.8178 to 1.8238 V | tt, 8 samples | met |
| ovp_supply, vdd at which ovp first rises | 1.86 to 1.95 V | 1.9008 to 1.9019 V | ten corners | met |

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| rfp, rfn | inout | -0.8 to 3.5 V once the NMOS drivers run; -0.82 to -0.99 V over the three corners in the first microseconds of a start-up from 0 V at 3.3 V, before they do (vgs bench, scratch copies of commit e152bd4) | Secondary coil terminals (117 pF tank capacitor outside) |
| vout | power out | 0 to 1.95 V | Regulated output (100 nF outside) |
| vdd | power in | vout | Controller supply, joined to vout outside the macro |
| vss | ground | 0 | Ground |
| vref | input | 0 to 0.90 V | Reference, 0.90 V once settled |
| trim3 to trim0 | input | vdd logic | Output trim, 6.4 to 9.4 mV a code (7.7 mV on average), mid-code 8 (1000) |
| pgood | output | vdd logic | ready |
| dropout | output | vdd logic | High after 16 clock periods with no short, cleared by the next short (rtl/lskrect_ctrl.sv) |

## Key parameters

| Parameter | Value |
|---|---|
| Carrier | 6.78 MHz |
| PWM clock | 1 MHz by design; 0.955, 0.859 and 1.053 MHz at tt, ss_cold and ff_hot, and 0.787 to 1.169 MHz at the four crossings of bench/review/crossings.toml (bias_saw_start, schematic, commit 9805435); 0.696 to 1.385 MHz over tt, ss and ff at -20, 27 and 85 C, ss with high and ff with low R and C (whole circuit at 2.4 V and 1 mA, startup bench, scratch copies of commit e152bd4) |
| Output | 1.80 V, codes 0 to 15, 6.4 to 9.4 mV a code (model bench divider run at every code, tt, schematic, commit e152bd4) |
| Loop | two-stage Miller OTA, Rz 375 kOhm, Cz 53 pF, Cp 3 pF, zero near 8 kHz; crossover 29 to 35 kHz and phase margin 62 to 63 degrees on an average plant of 11.25 mA/V (bench/blocks/ea.sp, schematic) |
| Start-up | por rising near vdd 1.5 V and falling near 1.2 V; until ready, vea held at 0.54 V and the integrator midway between a replica of the ramp's floor and 0.35 vdd (0.50 to 0.56 V at vdd 1.82 V over process and temperature, DC); ready at 0.495 of vout, 1.820 to 1.821 V at the ten corners of signoff/ready.toml (ready_ramp, schematic); ovp at 0.474 of vout (1.90 V), enabled 0.5 us after ready |
| Start-up load | a constant sink on from the start: up to 5 mA at 3.3 V and 2.5 mA at 2.4 V reach ready and regulate within 100 us at every corner, with dips of 117 to 140 mV and 71 to 76 mV after ready (`make review-startup-constant`, commit 2e24e59, extracted bridge and gmux, doc/design_notes.rst) |
| Bias | six 2 uA outputs, 96 to 98 % of vref over the bias resistor at vdd 1.0 V and 100 to 103 % from 1.4 to 1.95 V (bias_supply, schematic, commit 39b7ef5) |
| Power-on reset | rises at 1.41 to 1.59 V and falls at 1.13 to 1.27 V over the three corners (hold_por, schematic, commit 9c00d11) |
| Bridge | PMOS 1200/0.5 um in 150 um fingers, NMOS 1000/0.5 um in 125 um fingers, g5v0d10v5 |
| Non-overlap | one RC delay cell (deadtime, 8 transistors), 4.4 ns at tt; 2.91 to 5.69 ns entering the short, 3.60 to 5.50 ns leaving it (regulate, 2 mA, three corners, CI of commit 57d94be) |

## Blocks

| Block | File | Function |
|---|---|---|
| bridge | ip/bridge.spice | MP1, MP2, MN1, MN2 and the body ties MP3 to MP6 |
| gmux | ip/gmux.spice | level shifter and transmission gates on a PMOS gate (opposite terminal or vout) |
| ndrv | ip/ndrv.spice | common-gate comparator and driver of one NMOS, force input |
| divider | ip/divider.spice | feedback string with 4-bit trim, separate string for the ready and ovp taps |
| ea | ip/ea.spice | two-stage Miller OTA, type-II network, preset and an integrator clamp that follows a replica of the ramp's floor |
| cmp | ip/cmp.spice | continuous-time two-stage comparator with a low-threshold PMOS pair (PWM) |
| cmp_rdy | ip/cmp_rdy.spice | two-stage comparator with a large NMOS pair, sized for offset and for headroom from vdd 1.3 V (ready and ovp) |
| saw | ip/saw.spice | resistor-set ramp on a MIM, reset pulse timed by transistors, clock |
| bias | ip/bias.spice | vref across a res_high_po sets every bias current, a native-pair amplifier on a low-threshold mirror, regulating from vdd 1.0 V |
| hold | ip/hold.spice | power-on detector with hysteresis, tap selection, ready latch, and ovp enabled 0.5 us after ready |
| deadtime | ip/deadtime.spice | non-overlap delay: inverter, res_high_po into a MIM, Schmitt trigger |
| ctrl | ip/ctrl.spice | lskrect_ctrl at gate level around the deadtime delay, as every transistor bench but startup simulates it |
| ctrl_cells | ip/ctrl_cells.spice | the routed kit cells at transistor level (lskrect_ctrl_cells) around the deadtime delay, which the startup bench puts in place of ctrl |
| lskrect_ctrl | rtl/lskrect_ctrl.sv, ip/ctrl_logic.spice, ip/ctrl_gates.spice | PWM latch with pulse skipping, ovp and hold gating, non-overlap gates, dropout monitor; sky130_fd_sc_hd cells generated from the routed netlist by flow/netlist.tcl, as transistors or as XSPICE digital models |
| lskrect | ip/lskrect.spice | top level, instances only |

## Testbenches

| Bench | Run | Figures |
|---|---|---|
| regulate | preset, the corner's amplitude, 2 mA, 45 us, window 15 to 45 us | vout_v, off_duty_pct, lsk_depth_pct, nonoverlap_in_ns, nonoverlap_out_ns, drift_mv |
| trim | command (bench/trim.tcl): mid-code at tt (35 us, read over 15 to 35 us; a corner takes this reading from the tt run of the same signoff run when the deck, netlist and header match, and simulates it otherwise), trim/trim.tcl picks the code, then the corner at mid-code (35 us) and with that code from its own mid-code run (35 us, not run again when the code is mid-code); a mismatch sample starts its mid-code run from its own settled point in bench/presets.inc (`make presets-samples`), and each of its runs lasts 95 us and reads 35 to 95 us | untrimmed_v, vout_v, code, untrimmed_drift_mv, drift_mv |
| model | command (bench/model.tcl): block runs at the corner (bridge with gmux and ndrv on the link, vout held at 0.3 to 2.2 V in conduction, PWM at 1 MHz with four conduction shares and the short; saw and cmp; ea open loop and its network; divider at every code; divider and hold on a supply ramp), then model/lskrect_model.sv with rtl/lskrect_ctrl.sv in Icarus from 0 V for 300 us at 2 and 5 mA, read over 150 to 300 us (ripple over the last 30 us), and the regulate deck at 2 and 5 mA from generated presets | error_mv, duty_error_pp_2ma, duty_error_pp_5ma, ripple_error_pct_2ma, ripple_error_pct_5ma, model_vout_v, transistor_vout_v, the model's and the transistors' duty and ripple at both loads, the block figures |
| loadstep | preset, 0.5 mA to 25 us, 5 mA to 160 us, 0.5 mA to 168 us; light level over 15 to 25 us, heavy level over 140 to 160 us, bridge gates over the 5 mA hold | ripple_mv, load_reg_mv_per_ma, ringing_pct, pce_pct, vout_peak_v, recovery_us, dip_mv, drift_mv, overlap_v, overlap_periods |
| linestep | preset, 2 mA, amplitude 2.4 V to 30 us, 2.85 V to 95 us, 3.3 V to 160 us, each read over its last 15 us | line_reg_mv, drift_mv |
| vgs | from 0 V, amplitude 3.3 V, 0.5 mA, 40 us | vgs_max_v, vout_peak_v |
| startup | command (bench/startup.tcl): from 0 V, amplitude 2.4 V, 1 mA, 100 us, ctrl as the routed kit cells at transistor level, 20 mV band and level against the mean of 80 to 100 us, at the three corners and at 85 and -20 C, and at ss and 85 C with the carrier at 90, 180 and 270 degrees (carrier_deg, taken from the environment) | carrier_deg, settle_us, vout_v, drift_mv, ready_us, vout_peak_v |
| iq | preset, amplitude 2.85 V, no load, 35 us, whole PWM periods from 15 us | iq_ua, drift_mv |
| ea_follower | ea as a follower of vref, 10 mV steps, 10 us | ringing_pct |
| ea_preset | ea with ready low (tap servo), 10 mV steps of vref, 18 us | ringing_pct, preset_v |
| bias_loop | bias alone, 10 mV steps of vref, 14 us | ringing_pct, step_mv, vset_v, ib_ua |
| bias_saw_start | bias and saw, vdd from 0 V over 20 us, 34 us | level_pct, start_us, clock_us, freq_mhz |
| bias_supply | bias alone, DC sweep of vdd from 0.9 to 1.95 V, vref = min(vdd/2, 0.9 V) | low_supply_pct, level_min_pct, level_max_pct |
| hold_por | hold alone, vdd up to 1.8 V, down to 1.5 V with 40 mV of 1 MHz ripple, then to 0.8 V | rise_v, fall_v, hysteresis_mv |
| ready_ramp (ready) | divider, ea, bias, cmp_rdy and hold as wired in lskrect, vdd from 0 to 2 V in 200 us, vref = min(vdd/2, 0.90 V) through 10 kOhm and 5 pF, code 8, at the corners of signoff/ready.toml | ready_vdd_v, ready_vref_v, ovp_vdd_v |
| deadtime | deadtime alone into the or2_1 and and2_1 of ctrl, three 40 ns pulses, 320 ns | rise_ns, fall_ns |
| ndrv | one ndrv and its bridge NMOS on a 3 V sine through 100 Ohm, force pulse, 2 uA reference from 0.9 V over a res_high_po | toff_ns, ton_ns, iq_ua, reverse_charge_pc |
| drop (bridge) | Norton coil, 26 mA peak at 6.78 MHz, 100 nF and 180 Ohm, 3 us, read at 26 mA | drop_v, pmos_v, nmos_v, peak_ma |
| startup_load, startup_sink (review) | from 0 V into 360 Ohm, or a 5 mA sink that pgood switches on, 100 us (`make review-large-signal`) | ready_us, vout_v, dip_mv |
| startup_mismatch (review) | from 0 V, amplitude 3.3 V, 2 mA, code 3, 100 us, gate-level ctrl, mismatch samples (`make review-startup-mismatch`) | settle_us, vout_v, ready_us, vout_peak_v, vref_ready_v, ready_low_v |
| startup_constant (review) | from 0 V into a constant sink that ignores pgood, 1.5 to 5 mA, both amplitude ends, 100 us (`make review-startup-constant`) | ready_us, vout_v, dip_mv, drift_mv |
| ripple_beat (review) | preset, 5 mA, PWM clock pulled near 6.78 MHz / 7 by a bench current into ib4, 85 us, window 25 to 85 us (`make review-ripple-beat`) | ripple_mv, clock_mhz, beat_us, period_ripple_low_mv, period_ripple_high_mv, wander_mv, vout_v, drift_mv, vea_v |
| iq_blocks (review) | command (bench/iq_blocks.tcl): bench/iq.sp on a copy of lskrect with a 0 V source on each block's vdd port (and on the gmux vout ports and the bias outputs), beside the unchanged deck, tt (`make review-iq-blocks`) | <block>_ua, <block>_pct, sum_ua, sum_error_ua, iq_ua, plain_iq_ua, short_pct, conductions, gmux1_vout_ua, gmux2_vout_ua, bias_own_ua |
| switch (gmux) | sel through 500 Ohm, opposite terminal held at 0 V, MP1's gate as load, 200 ns | delay_ns, to_short_ns, to_conduction_ns |
| flow | command (flow/run.sh): the stock OpenROAD flow on rtl/lskrect_ctrl.sv, KLayout DRC, OpenSTA on the routed netlist at ss_n40C_1v60 and ff_n40C_1v95, one at a time, 5 % derates | violations, setup_slack_ns, hold_slack_ns |
| logic | command (bench/logic.tcl): every bench/logic/*_tb.sv in Icarus Verilog on the RTL, the reset test (reset_tb.sv) and the self-checking testbench on the real-number model (ctrl_tb.sv: start-up, regulation at three loads, pulse skipping, ovp, dropout, reset) | reset_unknowns, failures |

The link (bench/link.inc) is the published one: a series-tuned primary driven through 1 Ohm and
a parallel-tuned secondary. The amplitude of a bench is the secondary peak that its drive gives
when the rectifier alone, held in conduction, feeds 5 mA into 100 nF at tt. bench/drive.inc
holds those drives and is generated by `make drive` from bench/drive.sp (bench/drive.tcl). The
reference is min(vout_peak/2, 0.90 V) through 10 kOhm and 5 pF.

A preset bench starts from an operating point with ready set, the ramp low, and vout, vea, the
amplifier's first stage and its integrator held for the first 12 us at their settled levels for
the corner, amplitude and load (bench/preset.inc), not from 0 V, so that its windows can sit 15
to 45 us after the start. The settled levels are generated by `make presets` (bench/presets.tcl,
which runs the settle bench of bench/settle.tcl at three corners and the trim bench at each
mismatch sample) into bench/presets.inc; `make presets-samples` settles the samples alone. Every
preset bench prints drift_mv, the mean of the last third of its window less that of the first,
and rows bound it at 3 mV. The rows of signoff/lskrect.toml run with trapezoidal integration, trtol 3, a 5 ns
maximum step, KLU and device bypass ([spice] in that file), and the bridge and gmux
configurations with gear and trtol 1.5. doc/design_notes.rst says why.

## Use

`make` runs the main job, the regulate bench at tt, and prints its figures. `make test` runs
what CI runs: `make layout`, which draws the bridge and the gate multiplexer into build/layout,
the short tests (the production trim script, one point of the generated drive and one point of
the generated presets), and
`signoff run` whole on every configuration in signoff/ (lskrect, bridge, gmux and ready), with as
many parallel runs as the machine's CPU quota (or its cores) allows; the short tests and the
bridge, gmux and ready configurations run one after another beside lskrect, and once lskrect has
ended ip/ctrl_logic.spice and ip/ctrl_gates.spice are compared with the routed netlist of its flow
bench, so that the flow runs once. On two cores
(`taskset -c 0,1`) it took 6269 s (CI of commit 198a7c8), 869 s over the project's budget of
5400 s and within CI's 7200 s (signoff/pending, ci-time), see doc/design_notes.rst (Cost of
CI). `.ci/run` prints signoff/pending, every figure not yet met with its reason, before it runs
`make test`. `make presets`
generates the presets again after a change to any block, and `make drive` the drive. `make flow`
runs the flow on the controller logic into build/flow, `make ctrl-logic` writes ip/ctrl_logic.spice
from its routed netlist, and `make flow-check` fails when that file differs from what the flow
gives. `make ctrl-gates` and `make gates-check` do the same for the gate-level
view, ip/ctrl_gates.spice. `make logic` runs the logic testbenches on the RTL and `make logic-gates`
on the routed netlist with the kit's cell models. `make model-records` runs the long records of
the real-number model at tt (start-up at every code, ripple at 5 mA, output and efficiency against
load) into CSV files under build/model, see doc/design_notes.rst (Real-number model). `make review`
runs the design-review benches, which are outside CI. `make datasheet-runs`, `make
datasheet-plots` and `make datasheet-rows` redraw the curves and the rows table of
doc/datasheet.rst from named runs. The production trim is
`tclsh trim/trim.tcl MEASURED_VOLTS`, which prints the code that brings the measured mid-code
output nearest 1.80 V and fails on a missing, garbled or out-of-range reading.

## Tools

- `signoff`, the project's sign-off command (installed on the machine). Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
  pending list.
- ngspice 45 and the sky130A PDK under $PDK_ROOT (sky130_fd_pr devices, sky130_fd_sc_hd cells).
- Magic 8.3 and netgen for the layouts, and KLayout's Python module ($PYTHON_EXE) for the
  pictures in doc/ (`make layout-png`).
- OpenROAD-flow-scripts in $FLOW_HOME with Yosys, OpenROAD, OpenSTA and KLayout, for the logic.
- Icarus Verilog 13 (`iverilog -g2012`, `vvp`) for the real-number model and the controller logic.
- Python 3 for the rows of the datasheet, and matplotlib from PyPI, which `make datasheet-plots`
  installs into build/plotenv, for its curves.
- tclsh 8.6 with tcltest, GNU make.
