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
has released and the output has reached its ready level, the bridge stays passive. ovp shorts
the coil whenever the output passes about 1.90 V. dropout is asserted after 16 periods with no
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
     - -0.8 to 3.5 V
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
     - Output trim, about 8 mV a code, mid-code 8 (1000)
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
     - tt at 27 C, ss_cold (ss, -20 C, high R and C), ff_hot (ff, 85 C, low R and C)

Production trim
---------------

The output is read once at mid-code (8), and ``tclsh trim/trim.tcl MEASURED_VOLTS`` prints the
code that brings it nearest 1.80 V. The script fails on a missing, garbled or out-of-range
reading. The trim step is about 7.7 to 8 mV.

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

   Start-up from 0 V at 2.4 V and 1 mA, tt (startup bench, transistors).

.. figure:: loadstep.png

   The 0.5 to 5 mA load step at 2.4 and 3.3 V, tt (loadstep bench, transistors).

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

What was not run
----------------

- The transistor benches simulate the routed logic of rtl/lskrect_ctrl.sv at gate level, with
  XSPICE digital models and typical delays at every corner. Its cells at transistor level run
  only outside CI (``make review-ctrl-routed``, regulate and startup at three corners). There
  startup_time read 52.5 us at ss_cold, over its 40 us limit, where the gate level reads 36 us,
  see the pending row startup-cells. The logic itself is checked on the real-number model and on
  its routed gate netlist in Icarus.
- The model is compared with the transistors at tt and 2 mA only. It leaves out the carrier
  inside a period, the amplifier's slew, mismatch and every block below 1.8 V.
- Mismatch is run at tt only (8 samples), and the crossings of the ranges only on the block
  benches.
- Noise is not simulated.

Pending rows
------------

Every item that is unmet or not built is listed in the second table of the characteristics,
with its best figure and the attempts made.
