.. ---------------------------------------------------------------------------
.. core.rst  design notes of the lombias core, trim and start-up
.. ---------------------------------------------------------------------------

lombias core
============

1 Design
--------

``lombias_core`` is the reference of the bias generator, drawn in xschem in
``blocks/lombias/xschem/lombias_core.sch``. It is an NMOS beta multiplier
with a 1:4 pair (``pair_nfet_medium``, unit 4 fingers of 2.5/2, wide device
16 fingers) whose wide device has its own source on the trimmed resistor, and
a wide PMOS pair above it (``pair_pfet_medium``, 8 fingers of 5/1 on each
side, W/L 40). Both diodes and both non-diode devices sit under wide-swing
cascodes of 10/0.5 with four fingers, so that the diode and mirror sides of
each pair see the same drain voltage. The cascode gates come from a bias
branch of their own, a copy of a quarter of the core current into a
stacked diode (10/0.5 over 1/6 for the NMOS gate, 10/0.5 over 4/2 for the
PMOS gate).

The core hands the tree one sinking copy (2.5/2 with four fingers under a
10/0.5 cascode) and one sourcing copy (5/1 with eight fingers under a 10/0.5
cascode), each at the core current. A third copy, ``sink_bias``, is an
uncascoded 2.5/2 NMOS device with four fingers on the core's NMOS gate line,
which draws the bias current of the tree's PMOS cascode gate line.

The resistor is a chain of ``res_xhigh_po`` segments 2.85 um wide. A fixed
segment of 7.2 um is followed by seven units, each four parallel segments of
2.2 um (about 400 ohm). NMOS switches of 0.15 um length short four units for
``trim[2]`` (22.5 um wide), two for ``trim[1]`` (45 um) and one for
``trim[0]`` (90 um), so that the current rises with the code.

The start-up pulls the PMOS gate line and the PMOS cascode gate low through
two 1/1 devices while the ``kick`` node is high. A stack of two 0.42/10 PMOS
devices pulls ``kick`` up, and a 2/1 NMOS device on the core's NMOS gate line
pulls it down once the core runs. The PMOS cascode gate needs its own kick,
because its bias branch takes its current from the NMOS gate line and holds
the cascodes off while the core is at zero current.

The ``fast`` output is high while a timer node is above the threshold of a
low-threshold inverter (0.42/4 over 2/0.5). A 1/0.15 PMOS device holds the
timer at the supply while ``headroom`` is low, and a copy of the core current
(0.42/9.2 on the NMOS gate line, about 1% of the core current) discharges an
NMOS capacitor of two 5/9 devices once it is high. ``headroom`` compares a
canary branch with a copy of the core current. The canary is a PMOS diode of
the core's density in series with a ``res_xhigh_po`` of 0.35/26 and an NMOS
copy device, so that it runs short of headroom at a higher supply than the
core does. ``headroom`` is forced low while ``kick`` is high or ``pd_core``
is high, so the delay starts only once the core and its canary both run, and
it starts again whenever the canary is starved.

``pd_core`` pulls the PMOS gate line to the supply and the NMOS gate line to
ground, holds ``kick`` low and forces ``headroom`` low, which turns off the
core, its bias branches, the copies, the canary and the timer current.

Every MOSFET of the core carries the kit's junction areas for one finger, so
that its diffusions clamp the trim taps of the resistor chain to the
substrate, which without them could drift far below ground in a transient and
take the ``res_xhigh_po`` model to a false state (tree notes, section 10).

The pins of the core are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V supply and ground
   * - ``trim[2:0]``
     - input
     - Trim code, reset code 4
   * - ``pd_core``
     - input
     - High turns every device of the core and the start-up off
   * - ``fast``
     - output
     - High while the fast-settle switches are to be held closed
   * - ``sink``
     - output
     - Copy of the core current into the block
   * - ``source``
     - output
     - Copy of the core current out of the block
   * - ``sink_bias``
     - output
     - Copy of the core current into the block, for the PMOS cascode bias of
       the tree

2 Runs
------

The figures below come from two runs on the schematic netlist that
``make schematic`` writes, after the ``sink_bias`` copy and the junction
areas of the core's MOSFETs were added. The first is ``signoff run
signoff/lombias.toml`` of the tree issue, which holds the core rows at the
seven corners of the specification. The second is ``make core-study``, which
runs the study configuration ``signoff/crossings.toml`` (the seven corners
and the four crossings) with ``signoff sim``, and which CI never runs. The
core benches of both hold ``sink_bias`` at 0.9 V and print nothing for it.

3 Headroom at the low supply
----------------------------

The headroom of each device of the core and the copies at 1.62 V and the
reset code is listed below, from the bench ``core_headroom`` of
``make core-study``. The margin is the drain-source voltage less the
saturation voltage that the model reports, in mV.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Device
     - VDS ss_cold
     - VDSAT ss_cold
     - Margin ss_cold
     - VDS sf_cold
     - VDSAT sf_cold
     - Margin sf_cold
   * - PMOS diode
     - 157
     - 85
     - 72
     - 160
     - 90
     - 70
   * - PMOS diode cascode
     - 940
     - 68
     - 872
     - 979
     - 72
     - 907
   * - PMOS mirror
     - 156
     - 85
     - 71
     - 159
     - 90
     - 69
   * - PMOS mirror cascode
     - 760
     - 69
     - 692
     - 794
     - 72
     - 722
   * - NMOS unit cascode
     - 436
     - 47
     - 389
     - 391
     - 48
     - 343
   * - NMOS unit
     - 268
     - 105
     - 162
     - 276
     - 112
     - 164
   * - NMOS wide cascode
     - 257
     - 47
     - 210
     - 207
     - 48
     - 159
   * - NMOS wide
     - 207
     - 64
     - 142
     - 213
     - 67
     - 145
   * - Sink cascode
     - 631
     - 46
     - 584
     - 622
     - 48
     - 575
   * - Sink mirror
     - 269
     - 105
     - 164
     - 278
     - 112
     - 166
   * - Source cascode
     - 565
     - 69
     - 496
     - 562
     - 72
     - 490
   * - Source mirror
     - 155
     - 85
     - 70
     - 158
     - 90
     - 67

The resistor drop is 59 mV at ``ss_cold`` and 61 mV at ``sf_cold``. The
smallest margin is that of the PMOS pair and the source copy, 67 to 72 mV.
The wide PMOS pair takes about 1.1 V of the 1.62 V supply, so the NMOS side
keeps 0.14 V or more over saturation on every device.

4 Line error
------------

The change of each copy current over VDD from 1.62 to 1.98 V is listed
below, for the core as drawn (bench ``core_line``) and for the same netlist
with its six cascodes shorted (bench ``core_line_uncascoded``, netlist
written by ``study/core/uncascoded.tcl``), both from ``make core-study``.
The ``signoff run`` figures of the cascoded core are the same.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Cascoded sink (%)
     - Cascoded source (%)
     - Uncascoded sink (%)
     - Uncascoded source (%)
   * - tt
     - 0.174
     - 0.183
     - 5.10
     - 5.32
   * - ss_cold
     - 0.252
     - 0.243
     - 5.56
     - 5.77
   * - ss_hot
     - 0.181
     - 0.177
     - 4.47
     - 4.68
   * - ff_cold
     - 0.183
     - 0.192
     - 5.57
     - 5.75
   * - ff_hot
     - 0.136
     - 0.145
     - 4.57
     - 4.76
   * - sf_cold
     - 0.217
     - 0.229
     - 5.54
     - 5.77
   * - fs_cold
     - 0.180
     - 0.187
     - 5.48
     - 5.68

The worst line error of the cascoded core is 0.252% at ``ss_cold``, against
the core row of 0.5%. The cascodes cut the line error by a factor of 22 to
34.

The uncascoded core is the hand check. Both of its non-diode devices see the
whole supply step of 0.36 V on their drains, and each raises the core's
effective ratio by its output conductance over its current, per volt. At a
ratio of 4 in strong inversion the current moves by the same fraction as the
ratio, and by up to 1.44 times that in weak inversion. The bench
``core_lambda_uncascoded`` reads gds/id of the wide NMOS device and of the
PMOS mirror device in the uncascoded core at 1.8 V, and the estimate is
their sum times 0.36 V. The estimate and the simulation are compared below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - gds/id NMOS (1/V)
     - gds/id PMOS (1/V)
     - Estimate (%)
     - Simulated sink (%)
     - Ratio
   * - tt
     - 0.110
     - 0.025
     - 4.84
     - 5.10
     - 1.05
   * - ss_cold
     - 0.125
     - 0.026
     - 5.44
     - 5.56
     - 1.02
   * - sf_cold
     - 0.123
     - 0.025
     - 5.34
     - 5.54
     - 1.04
   * - ff_hot
     - 0.087
     - 0.024
     - 3.97
     - 4.57
     - 1.15

The simulated error lies 2 to 15% above the strong-inversion estimate and
inside its weak-inversion bound, which would catch a factor of 2.

The core line bench sweeps the supply by a transient, not by a DC sweep.
It ramps the supply to 1.62 V, waits 50 us, and raises it at 1 mV/us to
1.98 V. A DC sweep in the kit's HSPICE mode failed Newton at every other
point, and the gmin stepping that followed landed some points in states of
several hundred uA, where the ``res_xhigh_po`` body resistance has turned
negative (section 8). At the corners where the DC
sweep converged in scratch runs on the netlist before the ``sink_bias`` copy
and the junction areas, the two methods agreed within 0.01 points
(at TT 0.173% and 0.182% by DC sweep, 0.174% and 0.183% by the transient).

5 Untrimmed current
-------------------

The copy current at the reset code is listed below at every corner and at
the four crossings, from the bench ``core_dc`` of ``make core-study``. The
tree is sized for these currents.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Sink (uA)
     - Against TT
   * - tt
     - 10.32
     - 1.00
   * - ss_cold
     - 7.96
     - 0.77
   * - ss_hot
     - 10.17
     - 0.98
   * - ff_cold
     - 11.80
     - 1.14
   * - ff_hot
     - 15.10
     - 1.46
   * - sf_cold
     - 9.50
     - 0.92
   * - fs_cold
     - 9.51
     - 0.92
   * - ss, 85 C, 1.62 V, low resistors
     - 15.41
     - 1.49
   * - ff, 0 C, 1.98 V, high resistors
     - 7.86
     - 0.76
   * - ff, 85 C, 1.62 V, low resistors
     - 15.06
     - 1.46
   * - ss, 0 C, 1.98 V, high resistors
     - 7.99
     - 0.77

The untrimmed current spans 7.86 to 15.41 uA, 0.76 to 1.49 times its TT
value, and the largest is at the slow, hot crossing with low resistors.

6 Trim
------

The trim step and range are listed below from the same runs. Steps are the
signed change from one code to the next against the lower code's current.
The range is the current at codes 0 and 7 against the reset code 4.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Smallest step (%)
     - Largest step (%)
     - Code 0 (%)
     - Code 7 (%)
   * - tt
     - 6.81
     - 10.97
     - -25.3
     - 33.2
   * - ss_cold
     - 6.64
     - 10.55
     - -24.7
     - 31.9
   * - ss_hot
     - 6.63
     - 10.61
     - -24.7
     - 32.0
   * - ff_cold
     - 7.04
     - 11.42
     - -26.1
     - 34.6
   * - ff_hot
     - 7.05
     - 11.58
     - -26.1
     - 35.0
   * - sf_cold
     - 6.80
     - 10.89
     - -25.3
     - 33.0
   * - fs_cold
     - 6.80
     - 10.89
     - -25.3
     - 33.0
   * - the four crossings
     - 6.62 to 7.10
     - 10.51 to 11.69
     - -24.7 to -26.3
     - 31.8 to 35.4

The reset code 4 gives 10.32 uA at TT. At 27 C the slow corner with high
resistors at 1.62 V runs at 8.63 uA (0.84 times TT) and the fast corner with
low resistors at 1.98 V at 12.80 uA (1.24 times), from the 27 C runs of
``core_dc`` in ``make core-study``. The fast side is the wider. It needs
-19.3%, and code 0 reaches -26.1% there. The slow side needs +19.6%, and code
7 reaches +32.0%. The steps grow with the code, because each shorts a
larger share of a shrinking resistor, so the trimmed error is at most half
the largest step, about 5.8%.

7 Start-up and fast hold
------------------------

The core rows from ``signoff run signoff/lombias.toml`` are listed below,
each with its worst value and where it occurs. Every row holds at every
corner and ramp that it names.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 36

   * - Row
     - Limit
     - Worst
     - Where
   * - ``core_line``
     - at most 0.5%
     - 0.252%
     - ss_cold
   * - ``core_trim_step``
     - at least 1%
     - 6.63%
     - ss_hot
   * - ``core_startup``
     - at most 5 us
     - 0 us
     - every corner, 1 us and 1 ms
   * - ``core_final``
     - at least 5 uA
     - 7.96 uA
     - ss_cold, 1 ms
   * - ``core_fast_hold``
     - at least 4 us
     - 4.75 us
     - ff_cold, 1 us
   * - ``core_fast_late``
     - at most 10 us
     - 8.71 us
     - ss_cold, 1 us
   * - ``core_release``
     - at least 90%
     - 99.72%
     - tt, 1 ms
   * - ``core_startup_ramps``
     - at most 5 us
     - 0 us
     - every cold corner and ramp
   * - ``core_final_ramps``
     - at least 5 uA
     - 7.96 uA
     - ss_cold, 30 us
   * - ``core_fast_hold_ramps``
     - at least 4 us
     - 10.55 us
     - fs_cold, 30 us
   * - ``core_fast_late_ramps``
     - at most 10 us
     - 4.77 us
     - sf_cold, 30 us
   * - ``core_release_ramps``
     - at least 90%
     - 99.79%
     - fs_cold, 300 us

The copies reach 90% before the end of every ramp, so the start-up time is
0 us everywhere. The bench takes each copy's operating-point current from a
run of its own, 30 us after a 1 us ramp, and a release before the ramp's end
prints a late time of 0.

The hold against the core's headroom on the 300 us ramp at ``ss_cold`` is
listed below, from the bench ``core_hold`` of ``make core-study``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Time (us)
     - Supply (V)
   * - Sink copy at 90% of its final current
     - 226.0
     - 1.220
   * - Sink copy at 99% of its final current
     - 249.4
     - 1.347
   * - ``headroom`` rises for the last time
     - 267.5
     - 1.445
   * - ``fast`` falls
     - 274.9
     - 1.484

The canary reports full headroom 98 mV of supply after the copy reached 99%,
the delay starts there, and ``fast`` opens with the copy at 99.82% of its
final current, 25 us before the ramp ends.

8 Simulation hazards
--------------------

The model of ``res_xhigh_po`` scales its body resistance by a factor that
falls with the voltage across a segment and turns negative at a few volts
for a 0.5 um segment, and at about 50 V for the 7.2 um segment. Newton steps
that overshoot, from guesses at 0 V or from gmin stepping, can settle in such
a state. The first trim chain used units of one 0.5 um segment and moved
there in DC sweeps. The units are now four parallel segments of 2.2 um, the
core benches start every transient from 0 V with ``uic``, which is exact at
0 V, and no core bench relies on an operating point from guesses. An
operating point at ``fs_cold`` and code 4 from guesses still landed at 30
times the current, which the first version of ``core_dc`` printed.

ngspice ignores ``m=`` on the kit's ``res_xhigh_po`` subcircuits, so every
parallel segment is its own instance. ``m=`` on the kit's MOSFETs works.

The first start-up pull-up, one 0.42/20 PMOS device, meets a negative
``Pclm`` in the kit's model bin at the ``ss`` corners, which only the
start-up file's ``ng_nomodcheck`` lets run. A single 0.42/10 device avoids the
bin but held ``kick`` at 0.59 V against the 1/1 turn-off device at
``ff_cold``, with the current 5% high and ``fast`` held. The pull-up is now
two 0.42/10 devices in series and the turn-off device 2/1.

9 Not done
----------

The on-resistance of the trim switches against their segments was not
measured. The steps hold within 6.6 to 7.1% at the smallest over every
corner and crossing, which bounds its effect. The start-up bench was not run
at the crossings, and the core has no layout yet, so every core row stands
on the schematic and is listed as "no layout yet".
