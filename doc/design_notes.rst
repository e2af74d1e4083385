Design notes
============

These notes keep each design failure met on the way, with its cause and fix, and the figures
that were read from the waveforms. Unless a note says otherwise, a figure is from the
transistor schematics (no layout is extracted yet), and the run that made it is named.

Regulation at tt
----------------

The regulate bench at tt (amplitude 2.85 V, 2 mA) in the CI run of commit fb5fac0 (schematic,
0.5 ns step) reads as follows over the window of 100 to 120 us:

- The output mean is 1.7993 V with 22.9 mV of ripple peak to peak.
- The PWM latch asks for the short 66.0 % of the time, so the bridge conducts about a third
  of each 1 us period at this load. ovp was never asserted (its duty is 4e-5 %).
- The tank peaks at 2.35 V between rfp and rfn.
- ready stayed set. Its lowest level in the window is 1.788 V, which is the vdd rail itself.
- The primary current differs by 48.4 % between the two states (46.7 % at ss_cold, 53.8 % at
  ff_hot). The primary's envelope has a time constant of about 2 us, longer than the PWM
  period, so this figure depends on where in the envelope each state falls. With the 10 ns
  step of the earlier runs it had swung from 0.07 to 53 % over the corners.

The first whole-IP run (regulate, 120 us of simulated time, an earlier commit) took 92 s of
one core, about 1.3 CPU-minutes per 100 us, with a 10 ns maximum step. That step turned out to
hide the logic edges, and with the 0.5 ns step adopted since, the same bench costs 4.7
CPU-minutes per 100 us. CI still fits in 44 minutes, so no fingers were merged and no preset
window was shortened. Every wide device is already a single device with fingers (nf).

CI of commit fb5fac0 (``.ci/run`` on a clean clone, 8 cores, empty HOME) took 2652 s of wall
time: about 30 s of short tests (mostly the drive check), 2169 s for the rows and 454 s for the
planted fault. Its verdict was SIGNOFF OPEN with function_typ met at 66.0 %. That is under the
90 minutes allowed but above the 30 minutes aimed at, because every bench now runs with a
0.5 ns step (see below). The earlier CI of commit 5bfd966, with a 10 ns step, took 967 s.

The trim runs show that a one-code step moves the 20 us mean of the output by anything from
0.2 to 12.5 mV (CI of commit 5bfd966), against the designed 8 mV. The output carries a slow
wander of a few mV, which is the beat between the free-running PWM and the carrier (second
review, case 2). Every trimmed output still lies between 1.793 and 1.808 V.

Design failures
---------------

Kit and simulator
~~~~~~~~~~~~~~~~~

- A mid-line ``*`` is not a comment in ngspice. On an instance line the text after it is parsed
  as parameters, so a size written in a comment can silently replace the real one. Every
  end-of-line comment uses ``$``.
- ``sky130_fd_pr__pfet_g5v0d10v5`` at 1200 um total width gave "could not find a valid
  modelname". The model bins stop at 1.01 mm. MP1 and MP2 are two 600 um devices (``m=2`` on the
  kit device, which shares one mismatch draw, acceptable for a power switch).
- A PMOS of L = 20 um in the power-on detector stopped the ss_cold run with a fatal negative
  Pclm from the model. The longest device is now 8 um.
- res_high_po is about 1 kOhm per um at 0.35 um width (the kit's 325 Ohm/sq model), not the
  2 kOhm/sq of res_xhigh_po. Lengths were set from a measured run of the divider.
- ``.ic`` does not take parameters, and ``echo`` cannot evaluate an expression. Each bench sets
  its own initial vea, and every printed figure is a ``let`` first.
- The trim bench runs its own decks in the run folder, where the relative ``.include`` of the
  top level was not found. It writes a ``.spiceinit`` with the project root on the source path.

Simulator step and the non-overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 10 ns maximum step the PWM logic and its delay chains switched inside one time step. In
the regulate bench at tt, p_off and n_force rose and fell within 0.1 ns of each other, so the
non-overlap was not simulated at all and the gaps at the bridge were not resolved. Every bench
now runs with a 0.5 ns maximum step. A 10 ns step with trtol=1 also resolved the edges but ran
slower (35 s against 28 s for 12 us of regulate at tt). The cost of the regulate bench rose from
1.3 to 4.7 CPU-minutes per 100 us (338 s for 120 us at tt), above the 3 CPU-minutes that the
plan assumed. With the edges resolved, the short duty at tt fell from 79.2 % to 66.0 % and the
ripple from 27 to 23 mV, so the figures of the earlier runs hid the gaps.

The non-overlap at the ctrl outputs (0.5 ns step, 12 us of regulate, scratch runs) was 1.6 to
2.1 ns at tt with five delay cells a side, short of the 2 ns budget. With eight cells it was 2.5
to 3.2 ns at tt and 2.2 to 2.7 ns at ff_hot, but at ss_cold 1.7 to 1.9 ns entering the short
and once 0.36 ns leaving it, which is not explained yet. Ten cells a side are now in place. Their
non-overlap at the corners has not been measured, and it stays on the pending list.

The drive search (bench/drive.sp) still runs with a 5 ns maximum step, because it holds the
rectifier in conduction and has no logic edges. It was not re-run with 0.5 ns.

Power-on detector
~~~~~~~~~~~~~~~~~

The first detector let por_ok follow vdd below 0.9 V, because the threshold device beat its
long load at low supply. A 0.13 pF MIM from the detector node to vdd and a stronger load fixed
it. The threshold is now 1.41 V at tt, 1.57 V at ss_cold and 1.20 V at ff_hot (vdd ramp of
1.8 V in 20 us, scratch runs of the hold block alone). The spread is wide, but the lowest
threshold is above the 1.0 V at which the NMOS drivers release, and the highest is 0.25 V below
ready.

Minimum conduction and no-load regulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a reset-dominant PWM latch that every clock reset, each period conducted for at least the
clock pulse and the comparator delay. That delivers more than the controller draws, so with no
load the output climbed to the ovp level. The iq bench at tt read 98.7 uA at 1.900 V. A clock
now starts conduction only while the ramp is below vea, so a vea under the ramp skips the
period. The iq bench then read 83.9 uA at 1.792 V (``signoff sim ... iq --corner tt``).

Loop-sign fault and ovp
~~~~~~~~~~~~~~~~~~~~~~~

With the amplifier inputs swapped, ovp holds the output near 1.90 V and forces the short for
part of each period, so the bridge's short duty stays between 5 and 95 %. The regulate bench
therefore reports the duty of the PWM latch alone as off_duty_pct, and ovp's own duty as
ovp_duty_pct. A circuit that regulates only through ovp reads near 0 %.

Start-up overshoot
~~~~~~~~~~~~~~~~~~

The startup bench (amplitude 2.4 V, 1 mA, tt) first settled only after 88.5 us. The waveforms
showed vfb lagging vout/2 by about 0.1 V at release, because Cz (80 pF) hangs on the divider
node and the 100 kOhm divider gives it an 8 us time constant while vout ramps at 55 mV/us. The
amplifier released with a large false error, drove vea to 0.76 V, and the output overshot to
the ovp level (1.907 V). From there the integrator recovers at only about 6 mV/us of vea. Three
attempts were made (scratch runs of the startup deck at tt):

#. Cz's lower plate on vref while ready is low. vfb then followed vout, but the plate loaded
   the bench reference, which lagged, and ready latched falsely at vout = 1.46 V. Reverted.
#. Cz's lower plate on a switched 20 kOhm copy of vdd/2 with Rz shorted. The preset servo of
   the amplifier could not hold vea against the 80 pF, vea sat at 0.72 V, and the settle time
   was 84.5 us.
#. Cz held between the switched vdd/2 copy and a preset level from the same string (0.31 vdd).
   The output now peaks at 1.869 V, without ovp, and settles in 60.5 us (ready at 29.1 us).

A whole signoff run at commit deb292d then measured 49.5 to 63 us over the three corners. Three more attempts tried to
close the rest (scratch runs of the startup deck at each corner, loadstep where the loop moved):

4. Preset lowered to 0.49 V. tt settled in 38 us with a 1.825 V peak, but ss_cold undershot
   to 1.776 V and crept back in 73.5 us, because ss_cold needs vea near 0.55 V.
5. Preset 0.52 V with Cz halved to 40 pF, so the integral tail (Rz Cz) is 10 us instead of
   20 us. Start-up took 44, 34 and 54 us at tt, ss_cold and ff_hot, but the loadstep ringing
   at ff_hot and 3.3 V rose to 27.6 %, over the 25 % of loop_stability. Rejected.
6. Preset 0.52 V with Cz of 60 pF. Start-up took 55, 36.5 and 42 us. Rejected.

The design keeps Cz at 80 pF and the 0.56 V preset, and startup_time stays pending. It read 58
to 61.5 us in the CI run of commit 5bfd966 (10 ns step), and 38, 48 and 36 us at tt, ss_cold
and ff_hot in the CI run of commit fb5fac0 (0.5 ns step), so only ss_cold misses now. The
spread of the required vea over corners (0.48 to 0.55 V at 1 mA) and the 20 us tail of the
type-II zero are the causes. A fixed preset cannot match every corner, so the next step is a
preset that follows the duty the rectifier needed during the hold, or a faster integrator for
the first periods after ready that does not move the small-signal loop.

Review runs
-----------

These runs answer the design review and are outside CI (``make review``). Each was run once
with ``signoff sim`` on the schematic of commit fb5fac0, with the 0.5 ns step of the CI run.

- ``make review-loopsign`` (tt): a 2 nC charge step lifts vout by 21.6 mV at 60 us. The PWM
  latch's short duty over the next 5 us grows from 65.8 % to 69.6 %, which is the right sign.
- ``make review-vgs-phase``: the carrier is shifted by 0, 90, 180 and 270 degrees against the
  PWM clock in the vgs bench. The largest gate-source voltage is 2.67 V at tt, 2.58 V at
  ss_cold and 2.83 V at ff_hot (90 and 270 degrees), all under 5.0 V. vout peaks at 1.87 to
  1.88 V on the way up.
- ``make review-startup-codes``: start-up at codes 0 and 15 reaches the level of the code and
  does not collapse. Code 15 settles at 1.860, 1.862 and 1.855 V (tt, ss_cold, ff_hot), in 34
  to 38.5 us. Code 0 settles at 1.738, 1.740 and 1.731 V in 42.5 to 68.5 us. So code 0 lands
  up to 9 mV under the 1.74 V bound at ff_hot, and code 15 is 2 mV over 1.86 V at ss_cold.
  Both are at the ends of the trim range, which spans 60 mV either side of mid-code. This is
  not a wrong lock, but the target exits with an error and the misses are kept here.
- ``make review-startup-wrong``: with both level shifters preset to the short position and the
  PWM latch preset set, start-up still reaches 1.796, 1.799 and 1.798 V (tt, ss_cold, ff_hot),
  with ready at 25.6, 35.9 and 20.8 us and settling in 53.5, 48 and 42.5 us.
- ``make review-cmp-offset`` (tt, 8 mismatch samples of cmp and bias, 5 ns step, slow ramps
  only): the trip point of the comparator lies between -4.4 and +6.0 mV of vref, a sigma of
  3.2 mV. The budget of the ready comparator is 2 mV at 3 sigma, so this fails by a factor of
  about 5. The input pair and the mirror must grow, and since both comparators share the
  cell, the ramp load must be checked with it. It stays on the pending list.
