Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases by
hand and with a cycle-averaged loop model. The table keeps every fault that held for the plan,
the fix now in the design, and the test or run that covers it. Rows named in the last column
are rows of ``signoff/lskrect.toml``; make targets are outside CI and their results are kept in
``doc/design_notes.rst``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Loop sign. With the network from vea to vfb, vfb is the inverting input, so vea falls
       as vout rises. A high vea meaning a long short makes vout run away towards 3.4 V.
     - Each clock starts conduction and the PWM comparator starts the short when the ramp
       passes vea. The hold presets vea low in the ramp.
     - function_typ and function; the fault ``ea_inputs_swapped``; ``make review-loopsign``
   * - 2
     - serious
     - Coil terminal unclamped in the non-overlap gaps. The coil current slews the tank at
       0.2 V/ns to about 6 V in a 30 ns gap.
     - The PMOS off level is vout, so a PMOS conducts into vout above vout + ``|Vtp|`` during a
       gap. Gaps are a few ns.
     - vgs_max at every corner, tank_peak_v in regulate; ``make review-vgs-phase`` sweeps the
       carrier phase against the PWM clock
   * - 3
     - serious
     - Memoryless bench reference. min(vout/2, 0.90 V) falls again when vout dips, and a die
       trimmed to code 0 collapses towards 1 V.
     - The bench reference is min(vout_peak/2, 0.90 V) with vout_peak the highest vout so far.
     - ``make review-startup-codes`` (codes 0 and 15)
   * - 4
     - serious
     - A 0.5 to 5 mA step dips vout by about 0.2 V, below the old hysteresis of ready, and the
       start-up sequence repeats inside the 5 mA window.
     - ready is latched and cleared only by the power-on detector. loadstep also steps back
       to 0.5 mA.
     - ready_held_loadstep and vout_peak_loadstep
   * - 5
     - serious
     - Released at 1.856 V with no short, the loop overshoots to 2.1 to 2.3 V and takes 90 to
       120 us to settle.
     - ready at 1.82 V (tap 0.495), vea preset to 80 % short with the integrator clamped, and
       ovp at 1.90 V after ready.
     - startup_time, startup_level, vgs_max; vout_peak_v printed by vgs, startup and loadstep
   * - 6
     - serious
     - No passive path below 1 V, a level shifter that may power up in the short position,
       and a PWM latch that may power up set.
     - The multiplexers conduct when unpowered, the short needs an active pull from the vdd
       domain, and the power-on detector holds the short off.
     - startup at every corner; ``make review-startup-wrong`` presets the level shifters and
       the PWM latch to the wrong state
   * - 7
     - serious
     - Benches judged on a transient, and the simulation budget unproven.
     - Benches start preset and measure after 100 us. The first whole-IP run was timed.
     - the timing in ``doc/design_notes.rst``
   * - 8
     - moderate
     - The quiescent bench measured the hold, not the regulating controller.
     - iq is taken while regulating with no load, as the mean current of vdd over whole PWM
       periods.
     - quiescent
   * - 9
     - moderate
     - Efficiency depends on where the input power is taken.
     - pce_pct is the load power over the mean power into rfp and rfn over whole carrier
       periods.
     - efficiency (stretch)
   * - 10
     - moderate
     - The margin of the ready comparator while vref tracks is small, and a false ready stays
       latched.
     - ready only above the power-on threshold. cmp_rdy is a cell of its own with a large
       NMOS pair, sized for the 2 mV (3 sigma) budget.
     - ``make review-cmp-offset`` (0.45 mV sigma over 8 samples)

Second review
-------------

A second reading of the plan and the specification found five more cases. Each was checked
against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Failing case
     - Resolution
     - Covered by
   * - 1
     - The overvoltage tap shares the feedback string, whose vfb node the amplifier holds at
       vref, so the tap cannot see vout rise.
     - Fixed. The ready and ovp taps come from a string of their own (``divider``).
     - vout_peak_loadstep (at most 1.95 V)
   * - 2
     - The free-running PWM beats with the carrier at about 20 kHz and can add 24 to 40 mV of
       ripple between the tested sawtooth frequencies.
     - Still open. Restarting the ramp at a coil zero crossing is not built. With the clock
       pulled to 0.970 to 0.977 MHz at tt, the 5 mA ripple was 31.3 to 39.1 mV
       (``make review-ripple-beat``).
     - pending ``ripple-beat``
   * - 3
     - ready can latch while vref still tracks, and the loop then stops near 1.2 V.
     - Not seen. The tap is filtered only by the string's 250 kOhm against the comparator's
       input capacitance, about 30 ns by estimate against the 50 ns of the bench's reference
       filter. In start-up at 3.3 V, 2 mA and code 3, ready rose only after vref had reached
       its 0.90 V clamp on each of 8 mismatch samples at tt, and the output settled at 1.743 to
       1.753 V. The comparator offset is 1.3 mV at 3 sigma (``make review-cmp-offset``).
     - ``make review-startup-mismatch``
   * - 4
     - The quiescent row measured vdd only, while the drivers, multiplexers and divider drew
       from vout.
     - Fixed. Every controller block, the divider and NMOS drivers included, is supplied from
       vdd, so iq_ua is the whole controller current.
     - quiescent
   * - 5
     - The untrimmed mismatch row reported the tt result at every corner.
     - Fixed. At ss_cold and ff_hot the trim bench runs the same sample at its own corner at
       mid-code before switching to the chosen code, and untrimmed_v comes from that run.
     - vout_untrimmed_mismatch

Review of the integrator boost
------------------------------

The integrator boost and the bias mirror change (``doc/design_notes.rst``, Large-signal path of
the loop) were reviewed against the specification and the changed plan only. Both were later
taken out of the circuit again: the boost moved the output of mismatch samples by up to 57 mV,
and the bias change had been run on the whole circuit only together with the boost. The review worked
its cases by hand and with a cycle-averaged model of the loop (the bridge as a current source
switched every half carrier period, the exact Rz, Cz and Cp network, the boost curve from a DC
run, the 2 us filter and ovp). It ran no transistor simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Resolution
     - Covered by
   * - 1
     - serious
     - The first boost (up to 2.6 uA) winds the integrator up on a 0.5 to 5 mA step at 2.4 V.
       The output dips 240 mV, the boost runs near 1.9 uA, the integrator climbs 38 mV/us
       while the output recovers at only 28 mV/us, and the recovery overshoots by 83 mV. The
       model gave 35, 33 and 28 % of second extremum (tt, ss_cold, ff_hot) against 3 to 11 %
       for the linear loop.
     - A unit in series with each boost output capped it near 0.4 uA, which the model put at
       14, 17 and 12 %. Freezing the boost while ovp is asserted was also proposed and was not
       built. The boost is now out of the circuit.
     - loop_stability at 2.4 and 3.3 V, recovery_us of loadstep
   * - 2
     - moderate
     - The boost pair (low-threshold PMOS) runs out of input range near vea 1.0 V at tt and
       0.86 V at ss_cold, and lower still while vdd dips under a load step. At 5 mA and 2.4 V
       the loop needs vea near 0.9 to 1.0 V, so the boost is off for the heavy-load recovery
       there and the linear loop acts alone.
     - Open for a later boost. It fades out rather than acting wrongly. A complementary input
       or sensing the divider current would extend it.
     - loadstep at 2.4 V (ripple, load_regulation, loop_stability)
   * - 3
     - moderate
     - The low-threshold bias diode still needs 0.75 to 0.89 V, so at ss_cold the follower sits
       at the edge of triode and the resistor sees 0.884 V. At 1.62 V the currents fall by
       about 19 %, and while vref tracks in start-up the bias runs at about half current.
     - Open. With the low-threshold mirror the currents were 94 to 114 % of 2 uA at the 1.8 V
       of every corner. Driving the mirror gate from the amplifier and putting the resistor on
       the PMOS drain would remove the follower from the stack, at the cost of compensating a
       two-stage loop. The circuit keeps the first mirror for now (pending bias rows).
     - bias_level, bias_startup; ``make review-crossings`` at 1.62 V
   * - 4
     - minor
     - With the bias at its level the saw runs at 0.85 to 1.12 MHz, and the longer period at
       ss_cold raises the 5 mA ripple a little.
     - Accepted for the bias change when it returns.
     - ripple at ss_cold

Review of the stronger proportional path
----------------------------------------

The change of Rz, Cz, Cp and the start-up preset (``doc/design_notes.rst``, Stronger
proportional path) was reviewed against the specification and a short description of the changed
loop only. The review worked its cases with a small-signal model and a cycle-averaged model of
the loop on the plan's plant figures (full conduction of 6, 9 and 11 mA at 2.4, 2.85 and 3.3 V,
a 0.2 to 1.0 V ramp), calibrated to the AC run of bench/blocks/ea.sp. It ran no transistor
simulation. Its margins with a modulator delay and the link's envelope lag are estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Resolution
     - Covered by
   * - 1
     - serious
     - Start-up at 2.4 V and 1 mA. On the plan's linear plant the load needs vea = 0.333 V, so
       the 0.546 V preset delivers 2.59 mA at release, the output rises to 1.886 V, and the
       40 us row fails.
     - Not borne out on the transistors. The whole circuit needs 0.52 to 0.55 V of vea at 1 mA
       and 2.4 V, and startup_time reads 38.5, 36 and 34.5 us (tt, ss_cold, ff_hot). The
       review's own advice, a preset from the need measured at each corner, is how 0.54 V was
       chosen.
     - startup_time, startup_level
   * - 2
     - moderate
     - The crossover is 22 to 41 kHz over 2.4 to 3.3 V in the model, centred on 32 kHz,
       against a crossover near 20 kHz in the specification. The old network gave 16 to
       29 kHz.
     - Open, and listed in signoff/pending (loop-crossover). With the old network startup_time
       missed at tt (43.5 us), and with the old network and the 0.54 V preset it read 48 us.
     - loop-crossover in signoff/pending
   * - 3
     - moderate
     - The 0.5 to 5 mA step at 2.4 V with 10 % less full-conduction current saturates the
       duty and winds Cz up, giving 47 % of second extremum (39 % with the old network). On the
       falling edge vea runs below the ramp floor.
     - Not seen on the transistors: loop_stability reads 1.3 to 5.4 % over three corners and
       both amplitude ends. A clamp of vea to the ramp range was proposed and is not built.
     - loop_stability at 2.4 and 3.3 V
   * - 4
     - minor
     - With a 0.5 us modulator delay and a 1.34 us envelope lag the phase margin at 3.3 V and
       ss_cold falls to an estimated 36 degrees (45 with the old network).
     - The step response at ss_cold and 3.3 V reads 3.4 % of second extremum. A loop gain by
       injection on the whole circuit was not run.
     - loop_stability at ss_cold, 3.3 V

Review of the drawn core
------------------------

One reviewer read the specification, the plan, every netlist, the main benches and the two
layout scripts at commit 7ed6e71, and worked from the netlists by hand. Two runs add figures: a
DC sweep of the bias block against supply, and start-up runs from 0 V into a constant load. The
numbering continues that of the reviews of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Resolution
     - Covered by
   * - 11
     - serious
     - The bias generator never regulates. Its currents follow vdd (1.46 uA of 2 uA at tt and
       1.8 V, 0.085 uA at 1.0 V), the clock runs at 0.68 MHz at ss_cold, and from 0 V into a
       constant 5 mA at 2.4 V the output stalls at 1.02 V at ss_cold.
     - A native-pair amplifier drives the gate of a low-threshold PMOS mirror whose reference
       copy feeds the bias resistor. The currents hold 96 to 98 % of vref over the resistor at
       1.0 V and 100 to 103 % from 1.4 V. The saw's reset pulse is timed by transistors, so the
       clock holds 0.79 to 1.17 MHz at the crossings.
     - bias_loop_ringing, bias_level, bias_startup, saw_frequency, bias_supply_low,
       bias_supply_min, bias_supply_max; ``make review-crossings``; ``make
       review-startup-constant``
   * - 12
     - serious
     - The accuracy rows are read on the loop's tail. A preset vea from a hand-read table left
       the 15 to 30 us window of regulate at ff_hot 10 mV under the settled level, and the
       production trim picked its code from such a reading.
     - Presets come from settled runs at every corner, amplitude and load (``make presets``,
       bench/settle.tcl), and a trimmed run starts from its own mid-code run. Every preset
       bench prints the drift across its window.
     - regulate_drift, trim_drift, trim_untrimmed_drift and their mismatch rows, iq_drift,
       loadstep_drift, linestep_drift; the preset point of the short tests
   * - 13
     - serious
     - The power-on detector has no hysteresis. Its threshold (1.57 to 1.6 V at ss_cold) sits
       at the lowest vdd of the load step (1.600 V), so a few mV of mismatch clear ready.
     - The detector switches part of its divider once on. It rises at 1.41 to 1.59 V and falls
       at 1.13 to 1.27 V over the three corners, and at 1.49 to 1.52 V and 1.20 to 1.21 V on
       eight samples at tt.
     - por_rise, por_fall, por_rise_mismatch, por_fall_mismatch; ready_held_loadstep
   * - 14
     - serious
     - Latch-up path in the bridge. Below the drivers' release the NMOS drains inject at about
       -0.7 V, 4 um from nw2's tie and 11 um from MP1's well, with only the generators' rings.
     - A p+ guard ring tied to vss around the NMOS pair and an n-well collector ring tied to
       vout outside it, both strapped all round; the PMOS well rings strapped along their
       length. The same around the pass NMOS of the gate multiplexer.
     - DRC and LVS of signoff/bridge.toml and signoff/gmux.toml; the planted well fault
   * - 15
     - serious
     - Wire resistance and current density of the bridge are in no figure. Each finger carried
       its current on 0.23 um of metal1, about 2 Ohm more on the conduction path.
     - Metal1 and metal2 over the whole length of every strip, bands on metal3 and straps on
       metal4. A hand calculation gives 0.3 Ohm per diagonal that extraction leaves out, and
       every strip within 0.65 mA/um.
     - the hand calculation in ``doc/design_notes.rst``; the left-out resistance in
       signoff/pending (bridge-resistance)
   * - 16
     - moderate
     - ndrv_turn_off (4.44 of 5 ns at tt) was met on an ideal 2 uA bias, where the IP gave 59
       to 77 % of it.
     - The ndrv bench is fed from the bias block. It turns off in 4.20 to 4.24 ns at the three
       corners and 4.08 to 4.67 ns at the crossings.
     - ndrv_turn_off, ndrv_current

Review of the model, logic and regulating bias
----------------------------------------------

One reviewer read the netlists, the whole-circuit benches, the model and its bench, and the
logic at commit e98d0e3, and each finding was then checked by runs beside CI on the extracted
bridge and gate multiplexers. The numbering continues that of the reviews above.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Resolution
     - Covered by
   * - 17
     - serious
     - startup_time was read against the 60 to 70 us mean, 10 mV under the settled output at
       tt, so it was met against a level still moving.
     - The startup bench runs 100 us and reads its band, startup_level and a drift row against
       the mean of 80 to 100 us of the same run.
     - startup_time, startup_level and startup_drift at three corners
   * - 18
     - serious
     - The start-up rows simulated the logic at gate level, whose typical delays and fixed
       thresholds moved start-up at tt from 28 to 54.5 us.
     - The startup bench (bench/startup.tcl) simulates the routed kit cells at transistor level
       (ip/ctrl_cells.spice) at three corners. Every other whole-circuit bench says in its
       first lines that it simulates the gate level and why.
     - startup_time at three corners in CI; startup-cells has left signoff/pending
   * - 19
     - serious
     - The hand-over from the start-up preset lands off the settled duty by a corner-dependent
       amount (clamp at 0.546 V, need 0.546 to 0.591 V with the cells), which leaves a 20 us
       integral tail.
     - The clamp follows a replica of the ramp's floor, which lands within 14 mV of the need
       where the clock runs near 1 MHz (row 30). The older network for a 20 kHz crossover missed
       startup_time at ff_hot (43.5 us).
     - startup rows; loop-crossover in signoff/pending; loadstep recovery_us and dip_mv;
       ``doc/design_notes.rst`` (Start-up against the settled level)
   * - 20
     - serious
     - model_agreement compares only the mean output, which the loop fixes, and the planted
       ramp-capacitor fault was no longer caught.
     - The model bench runs model and transistors at 2 and 5 mA and compares off-duty and
       ripple. A new circuit fault, the ramp's charge mirror with one unit left out, halves the
       clock that the model takes from the saw run. saw_cap_digit stays listed.
     - model_duty_2ma, model_duty_5ma, model_ripple_2ma, model_ripple_5ma; the fault
       ``saw_mirror_unit`` on saw_frequency
   * - 21
     - moderate
     - The non-overlap rows read p_off and n_force, not the bridge. At 5 mA and 3.3 V a
       diagonal conducts for 1 to 5 ns at some exits from the short.
     - loadstep reads the PMOS gate drive while the NMOS on the same terminal is on. One fix
       (gmux select held while that NMOS is on) halved the count and was not taken. The
       non-overlap rows say that they read ctrl.
     - bridge_overlap at three corners, listed in signoff/pending
   * - 22
     - moderate
     - iq rose from 88.8 to 123.2 uA and no figure said where the current goes.
     - The iq_blocks review bench gives every block's vdd current at tt. The regulating bias
       raised every bias output by 42 %, and the blocks that it feeds rose with it.
     - ``make review-iq-blocks``; the datasheet's current by block

Start-up at the ends of the ranges
----------------------------------

Two faults were found later by runs at the ends of the temperature range and at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 10 34 30 22

   * - #
     - Severity
     - Failing case
     - Resolution
     - Covered by
   * - 29
     - serious
     - At ss and 85 C a starved cmp_rdy set ready at 1.48 to 1.65 V while vref tracked.
     - A 6/7 mirror, and ovp enabled 0.5 us after ready.
     - ready_supply, ready_supply_mismatch, ovp_supply (signoff/ready.toml)
   * - 30
     - serious
     - The fixed clamp left start-up at 56 us (ss, 85 C) and 46.5 us (ff, -20 C).
     - The floor-referred clamp helps only near 1 MHz; ss at 85 C (53 us over four phases) and ff
       miss.
     - startup_time_hot_phase, startup_time_cold, signoff/pending
