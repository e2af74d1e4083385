lskrect datasheet
=================

lskrect is a regulating rectifier for an inductively powered implant, a hard macro in SKY130. It
rectifies the secondary coil of a 6.78 MHz link and delivers a trimmed 1.80 V into 100 nF with
no regulator after it. Once a PWM period (about 1 MHz) the bridge's own switches either conduct
or short the secondary, and the share of each holds the output. Every change of state moves the
load that the primary coil sees, so the reader can follow the power that it sends from its coil
current (load-shift keying). The technique follows "A Novel Wireless Power and Data Transmission
AC to DC Converter for an Implantable Device" (Liu and Tang, Section II).

Block diagram
-------------

::

          rfp --+------------------------------+
   coil   117p  |   bridge (5 V devices)       |-- vout --+-- 100 nF, load
          rfn --+--  MP1 MP2  MN1 MN2  MP3-6   |          |
                     ^   ^     ^   ^           |         vdd (joined to vout outside)
               gmux1 +   + gmux2  ndrv1 ndrv2  |          |
                 ^ p_off         ^ n_force     |   divider (trim[3:0]) -- vfb, taps
                 +---- ctrl -----+<-- pwm <-- cmp_pwm <-- saw, vea <-- ea <-- vfb, vref
                        ^   ^   ^
                     clk|   |   + ovp <-- hold <-- cmp_rdy <-- tap, vref
                       saw  + ready <--+   (power-on reset, ready latch)
                               bias <-- vref

The controller runs from the output. The error amplifier compares the divided output with vref
and drives vea through a type-II network. The comparator sets the short once the 1 MHz ramp
passes vea, and ctrl starts conduction again at the end of the ramp's reset pulse. A period whose
ramp starts above vea is skipped, so the output regulates with no load. Until the power-on reset
has released and the output has reached its ready level, the bridge stays passive. ready sets at
1.820 to 1.821 V at the three corners, at ss and 85 C with each setting of the passives and at
the crossings of process, supply and passives (ready_ramp, schematic). ovp shorts the coil
whenever the output passes about 1.90 V, from 0.5 us after ready. dropout is asserted after 16 periods with no
short, which means that the link no longer delivers enough power for regulation.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 18 52

   * - Port
     - Direction
     - Range
     - Function
   * - rfp, rfn
     - inout
     - -0.8 to 3.5 V once the NMOS drivers run; -0.82 to -0.99 V over the three corners in the
       first microseconds of a start-up from 0 V at 3.3 V, before they do (vgs bench, scratch
       copies of commit e152bd4)
     - Secondary coil terminals, 117 pF tank capacitor outside
   * - vout
     - power out
     - 0 to 1.95 V
     - Regulated output, 100 nF outside
   * - vdd
     - power in
     - vout
     - Controller supply, joined to vout outside the macro
   * - vss
     - ground
     - 0 V
     - Ground
   * - vref
     - input
     - 0 to 0.90 V
     - Reference, 0.90 V once settled, min(vout/2, 0.90 V) while it settles
   * - trim3 to trim0
     - input
     - vdd logic
     - Output trim, 6.4 to 9.4 mV a code (7.7 mV on average), mid-code 8 (1000)
   * - pgood
     - output
     - vdd logic
     - Asserted with ready
   * - dropout
     - output
     - vdd logic
     - Asserted after 16 PWM periods with no short, cleared by the next short

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Carrier
     - 6.78 MHz, the published link (R1 1.116 Ohm, L1 2.46 uH, R2 6.992 Ohm, L2 4.7 uH, K 0.5, 224 pF and 117 pF)
   * - Loaded secondary peak (amplitude)
     - 2.4 to 3.3 V
   * - Load
     - 0 to 5 mA
   * - Output capacitor
     - 100 nF
   * - Temperature
     - -20 to 85 C
   * - Corners
     - tt at 27 C, ss_cold (ss, -20 C, high R and C), ff_hot (ff, 85 C, low R and C); start-up
       also at -20 and 85 C at every process corner, at ss and 85 C with the carrier at four
       phases against the PWM clock, and the ready decision at the corners and crossings of
       signoff/ready.toml

Production trim
---------------

The output is read once at mid-code (8), and ``tclsh trim/trim.tcl MEASURED_VOLTS`` prints the
code that brings it nearest 1.80 V. The script fails on a missing, garbled or out-of-range
reading. One code moves the output by 6.4 to 9.4 mV, 7.7 mV on average, and from code 0 the
four bits weigh 6.4, 13.5, 28.1 and 58.9 mV against the 8, 16, 32 and 64 mV of their design. The
step grows as the bottom of the string shrinks, and the shortest segments and the switches take
bit 0 lower still (model bench, divider at every code, tt, schematic, commit e152bd4).

Characteristics
---------------

Every row of the specification and every own row of the project is listed below with its limit
and its worst figure over the corners, amplitudes and samples that it names. The transistor rows
simulate the bridge and the gate multiplexers from their extracted layouts and every other
block from its schematic with junction areas.

.. include:: datasheet_rows.rst

Curves
------

The curves are drawn by ``make datasheet-plots`` (doc/plots.py) from the runs that each caption
names.

.. figure:: startup.png

   Start-up from 0 V at 2.4 V and 1 mA, tt (startup bench, transistors, ctrl as the routed kit
   cells, CI of commit 957d960). The band is the settled output, the mean of 80 to 100 us, within
   20 mV.

.. figure:: loadstep.png

   The 0.5 to 5 mA load step at 2.4 and 3.3 V, tt (loadstep bench, transistors, CI of commit
   957d960). The bench ends 8 us after the return to 0.5 mA at 160 us, so the settling after that
   release is not shown.

.. figure:: output_load.png

   Output against load at 2.4, 2.85 and 3.3 V, tt (real-number model, ``make model-load``).

.. figure:: efficiency_load.png

   Efficiency against load at 2.4, 2.85 and 3.3 V, tt (real-number model, ``make model-load``).

.. figure:: bridge_layout.png

   The bridge (layout/bridge.tcl).

.. figure:: gmux_layout.png

   One gate multiplexer (layout/gmux.tcl).

Start-up into a load
--------------------

From 0 V into a constant sink that is on from the start and ignores pgood, 5 mA at 3.3 V and
2.5 mA at 2.4 V reach ready and regulate within 100 us at every corner. The dips after ready are
117 to 140 mV and 71 to 76 mV, more than the 60 mV that the start-up review asks. 5 mA at 2.4 V
stalls at 1.789 V at tt and 1.660 V at ss_cold (``make review-startup-constant``, commit
2e24e59, extracted bridge and gmux). A load that pgood switches on is the intended use.

Quiescent current by block
--------------------------

With no load at 2.85 V and tt the vdd pin draws 126.0 uA over the window of the iq bench. The
figures below come from the iq_blocks review bench (``make review-iq-blocks``, commit dcbb2ac,
whose iq window was 15 to 45 us, extracted bridge and gmux, other blocks schematic). It runs
bench/iq.sp on a copy of lskrect in which every block draws vdd through a 0 V source of its own,
and the blocks add up to the pin of the same run within 0.001 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Block
     - Current (uA)
     - Share (%)
   * - ndrv1
     - 33.82
     - 26.8
   * - ndrv2
     - 33.43
     - 26.5
   * - bias
     - 15.46
     - 12.3
   * - ea
     - 12.03
     - 9.5
   * - cmp_rdy
     - 9.04
     - 7.2
   * - cmp_pwm
     - 8.95
     - 7.1
   * - divider
     - 6.30
     - 5.0
   * - saw
     - 5.15
     - 4.1
   * - hold
     - 1.40
     - 1.1
   * - ctrl
     - 0.29
     - 0.2
   * - gmux1, gmux2
     - 0.07 each
     - under 0.1
   * - Total
     - 126.00
     - 100

The bias figure holds the block's own 3.1 uA and its six outputs of 2.06 uA, which feed the
reference branches of ea, cmp_pwm, cmp_rdy, saw and both ndrv and are left out of their figures.
The divider's 6.3 uA is all that it draws from the output. The bridge has no vdd port, and the
gate multiplexers draw another 3.3 uA from vout itself, which the quiescent row does not count.
Each ndrv draws 31 uA while the coil is shorted, because its comparator loads run whenever its
terminal is low, and 73 to 87 uA while the bridge conducts.

The quiescent row read 123.2 uA on the unchanged deck of the same commit. With no load the latch
skips periods, and the 0 V sources move the time steps enough to change which ones: the copy
conducts 29 times in its window and the unchanged deck 23 times, at about 0.46 uA each. The
no-load figure therefore carries a few percent from the skip pattern alone. With the window of
15 to 35 us and the integrator clamp referred to the ramp's floor (switched off once ready sets),
the quiescent row reads 123.7 uA in the CI of commit 957d960 (two cores, clean clone); the blocks
were not split again in that state.

The current was 88.8 uA at commit b491c2f. The regulating bias raised every bias output from
1.45 to 2.06 uA at tt, and the blocks that it feeds rose by the same 42 % (ndrv +19.5 uA, ea
+3.5, bias +3.1, cmp_pwm +2.7, cmp_rdy +2.6, saw +1.3), while the new power-on detector of hold
saved 2.9 uA, giving 119.6 uA at commit 57d94be. The last 3.6 uA came with the gate-level ctrl
and the new saw, after which the latch conducts in 23 of the window's periods instead of 14.

What was not run
----------------

- The startup bench simulates the routed kit cells of rtl/lskrect_ctrl.sv at transistor level.
  Every other transistor bench simulates them at gate level, with XSPICE digital models and
  typical delays at every corner, and says in its first lines why its rows do not depend on
  them. regulate with the cells runs only outside CI (``make review-ctrl-routed``). The logic
  itself is checked on the real-number model and on its routed gate netlist in Icarus.
- The model is compared with the transistors at tt, at 2 and 5 mA, on the mean output, the
  off-duty and the ripple. It leaves out the carrier inside a period, the amplifier's slew,
  mismatch and every block below 1.8 V.
- Mismatch is run at tt only (8 samples), and the crossings of the ranges only on the block
  benches.
- Noise is not simulated.

Pending rows
------------

Every item that is unmet or not built is listed in the second table of the characteristics,
with its best figure and the attempts made.
