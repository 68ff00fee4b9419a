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
segment of 7.45 um is followed by seven units, each four parallel segments of
2.2 um (about 400 ohm). NMOS switches of 0.15 um length short four units for
``trim[2]`` (22.5 um wide), two for ``trim[1]`` (45 um) and one for
``trim[0]`` (90 um), so that the current rises with the code. The fixed
segment's length centres the reset code's current on 10 uA at TT and 27 C
with the kit's temperature coefficient of the resistor body applied
(section 9).

The start-up pulls the PMOS gate line and the PMOS cascode gate low through
two 1/1 devices while the ``kick`` node is high. A stack of two 0.42/10 PMOS
devices pulls ``kick`` up, and a 2/1 NMOS device on the core's NMOS gate line
pulls it down once the core runs. The PMOS cascode gate needs its own kick,
because its bias branch takes its current from the NMOS gate line and holds
the cascodes off while the core is at zero current.

The ``fast`` output is high while a timer node is above the threshold of an
inverter with a weak pull-up (0.42/4 over 2/0.5), which trips near the NMOS
threshold. A 1/0.5 PMOS device holds the timer at the supply while
``headroom`` is low. Once ``headroom`` is high, a copy of the core current
discharges an NMOS capacitor of two 5/8.9 devices. The copy is three 2.5/20
devices in series on the NMOS gate line, about 1% of the core current. They
have the width of the core's unit device, so that their share of its current
moves little over the corners, and on parts without mismatch the hold
stays inside its 4 to 10 us window while the resistor's coefficient spreads
the core current by 2.6 times (section 9).

``headroom`` says that a canary branch has full headroom. The canary is a
PMOS diode of the core's density in series with a ``res_xhigh_po`` of
0.35/20 and an NMOS copy device, so that it runs short of headroom at a
higher supply than the core does. A PMOS mirror of the canary at an eighth of
the core current (5/1) works against an NMOS copy at a tenth (1/2) on the
node ``compare``, and two inverters (0.42/1 over 0.42/1, then 1/0.15 over
0.42/0.15) take that node to the rails as ``headroom``. Once the hold has
opened, a 1/1 mirror of the canary adds a fortieth of the core current to
``compare`` through a switch that ``fast`` drives, so that the node goes to
the supply rather than resting near the comparator's balance, and the canary
must lose more current before the delay starts again. The switch is open
during the delay, because at low supply the canary's resistor drops little
and the comparator reports full headroom early, and that report must be
withdrawn as the canary starves. A hold device of minimum length leaks more
than the timer current at ff and 85 C with a few hundred millivolts of gate
drive, so the hold device is 1/0.5 and its gate swings to the rails.
``compare`` is forced low while ``kick`` is high or ``pd_core`` is high, so
the delay starts only once the core and its canary both run, and it starts
again whenever the canary is starved.

``pd_core`` pulls the PMOS gate line to the supply and the NMOS gate line to
ground, holds ``kick`` low and forces ``compare`` low, which turns off the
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

The figures below come from runs on the schematic netlist that ``make
schematic`` writes, at commit 8064f13. The first is ``signoff run
signoff/lombias.toml`` of ``.ci/run`` at that commit, which holds the core
rows at the seven corners of the specification. The second is ``make
core-study``, which runs the study configuration ``signoff/crossings.toml``
(the seven corners and the four crossings) with ``signoff sim``, and which CI
never runs. The third is the resistor study of section 9. The core benches
hold ``sink_bias`` at 0.9 V and print nothing for it. The devices that set
the core's operating point are those of commit b02c7f8, and the figures of
sections 3 to 6 read the same to their printed digits at both commits.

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
     - 156
     - 84
     - 72
     - 159
     - 89
     - 70
   * - PMOS diode cascode
     - 939
     - 68
     - 872
     - 978
     - 71
     - 907
   * - PMOS mirror
     - 155
     - 84
     - 71
     - 158
     - 89
     - 69
   * - PMOS mirror cascode
     - 764
     - 68
     - 696
     - 798
     - 71
     - 727
   * - NMOS unit cascode
     - 438
     - 46
     - 391
     - 393
     - 48
     - 346
   * - NMOS unit
     - 264
     - 104
     - 160
     - 271
     - 110
     - 161
   * - NMOS wide cascode
     - 263
     - 47
     - 216
     - 214
     - 48
     - 166
   * - NMOS wide
     - 203
     - 63
     - 140
     - 209
     - 67
     - 142
   * - Sink cascode
     - 635
     - 46
     - 589
     - 627
     - 47
     - 579
   * - Sink mirror
     - 265
     - 104
     - 161
     - 273
     - 110
     - 163
   * - Source cascode
     - 566
     - 68
     - 498
     - 564
     - 71
     - 492
   * - Source mirror
     - 154
     - 84
     - 70
     - 156
     - 89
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
     - 0.175
     - 0.184
     - 5.11
     - 5.33
   * - ss_cold
     - 0.254
     - 0.244
     - 5.57
     - 5.78
   * - ss_hot
     - 0.182
     - 0.178
     - 4.47
     - 4.69
   * - ff_cold
     - 0.184
     - 0.193
     - 5.57
     - 5.76
   * - ff_hot
     - 0.136
     - 0.145
     - 4.57
     - 4.76
   * - sf_cold
     - 0.217
     - 0.229
     - 5.54
     - 5.78
   * - fs_cold
     - 0.180
     - 0.187
     - 5.49
     - 5.69

The worst line error of the cascoded core is 0.254% at ``ss_cold``, against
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
     - 4.87
     - 5.11
     - 1.05
   * - ss_cold
     - 0.126
     - 0.026
     - 5.48
     - 5.57
     - 1.02
   * - sf_cold
     - 0.124
     - 0.025
     - 5.38
     - 5.54
     - 1.03
   * - ff_hot
     - 0.088
     - 0.024
     - 4.00
     - 4.57
     - 1.14

The simulated error lies 2 to 14% above the strong-inversion estimate and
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
     - 9.95
     - 1.00
   * - ss_cold
     - 7.68
     - 0.77
   * - ss_hot
     - 9.80
     - 0.99
   * - ff_cold
     - 11.35
     - 1.14
   * - ff_hot
     - 14.52
     - 1.46
   * - sf_cold
     - 9.15
     - 0.92
   * - fs_cold
     - 9.17
     - 0.92
   * - ss, 85 C, 1.62 V, low resistors
     - 14.81
     - 1.49
   * - ff, 0 C, 1.98 V, high resistors
     - 7.59
     - 0.76
   * - ff, 85 C, 1.62 V, low resistors
     - 14.49
     - 1.46
   * - ss, 0 C, 1.98 V, high resistors
     - 7.71
     - 0.78

The untrimmed current spans 7.59 to 14.81 uA, 0.76 to 1.49 times its TT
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
     - 6.62
     - 10.50
     - -24.7
     - 31.7
   * - ss_cold
     - 6.46
     - 10.11
     - -24.1
     - 30.5
   * - ss_hot
     - 6.44
     - 10.15
     - -24.1
     - 30.6
   * - ff_cold
     - 6.84
     - 10.92
     - -25.4
     - 33.1
   * - ff_hot
     - 6.84
     - 11.05
     - -25.4
     - 33.4
   * - sf_cold
     - 6.61
     - 10.43
     - -24.6
     - 31.5
   * - fs_cold
     - 6.61
     - 10.43
     - -24.6
     - 31.5
   * - the four crossings
     - 6.44 to 6.89
     - 10.07 to 11.15
     - -24.0 to -25.6
     - 30.4 to 33.7

The reset code 4 gives 9.95 uA at TT. At 27 C the slow corner with high
resistors at 1.62 V runs at 8.32 uA (0.84 times TT) and the fast corner with
low resistors at 1.98 V at 12.31 uA (1.24 times), from the 27 C runs of
``core_dc`` in ``make core-study``. The fast side is the wider. It needs
-19.2%, and code 0 reaches -25.4% there. The slow side needs +19.5%, and code
7 reaches +30.6%. The steps grow with the code, because each shorts a
larger share of a shrinking resistor, so the trimmed error is at most half
the largest step, about 5.6%.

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
     - 0.254%
     - ss_cold
   * - ``core_trim_step``
     - at least 1%
     - 6.44%
     - ss_hot
   * - ``core_startup``
     - at most 5 us
     - 0 us
     - every corner, 1 us and 1 ms
   * - ``core_final``
     - at least 5 uA
     - 7.68 uA
     - ss_cold, 1 us
   * - ``core_fast_hold``
     - at least 4 us
     - 5.44 us
     - ff_hot, 1 us
   * - ``core_fast_late``
     - at most 10 us
     - 8.53 us
     - ss_cold, 1 us
   * - ``core_release``
     - at least 90%
     - 99.17%
     - fs_cold, 1 ms
   * - ``core_startup_ramps``
     - at most 5 us
     - 0 us
     - every cold corner and ramp
   * - ``core_final_ramps``
     - at least 5 uA
     - 7.68 uA
     - ss_cold, 30 us
   * - ``core_fast_hold_ramps``
     - at least 4 us
     - 7.52 us
     - fs_cold, 30 us
   * - ``core_fast_late_ramps``
     - at most 10 us
     - 3.30 us
     - sf_cold, 30 us
   * - ``core_release_ramps``
     - at least 90%
     - 99.41%
     - fs_cold, 300 us
   * - ``core_fast_release``
     - at most 10%
     - 0.0087%
     - ff_hot, 1 us, sample 17 of 30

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
     - 225.34
     - 1.217
   * - Sink copy at 99% of its final current
     - 248.45
     - 1.342
   * - ``headroom`` rises for the last time
     - 249.61
     - 1.348
   * - ``fast`` falls
     - 256.11
     - 1.383

The canary reports full headroom 1.2 us and 6 mV of supply after the copy
reaches 99%, so at this corner it trails the core a little. The delay
starts there, and ``fast`` opens with the copy at 99.49% of its final
current, 44 us before the ramp ends.

Mismatch of the canary and the comparator moves the supply at which the
delay starts. On 30 mismatch samples of the same bench (``make
core-study``) ``headroom`` rises for the last time at 1.307 to 1.427 V, a
sigma of 31 mV about 1.350 V, and ``fast`` opens at 1.342 to 1.460 V with
the copy at 98.96% of its final current or more.

Mismatch decides whether the hold opens at all. The row
``core_fast_release`` holds the ``fast`` line under a tenth of the supply at
the end of the start-up run on 30 mismatch samples at ``ff_hot``, where the
hold device leaks most, and the block's row ``fast_release`` holds it at the
operating point (tree notes, section 8). ``make core-study`` runs the same
start-up on 30 samples at every corner and crossing, and the same call on
the resistor study's copies at commit 8064f13, run once by hand with
``signoff sim signoff/resistor.toml core_startup --samples 30 --at
ramp=1u``, gives them with the coefficient. The shortest hold and the
latest release over the samples are listed below, in us, without the
coefficient and with it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Hold, without
     - Late, without
     - Hold, with
     - Late, with
   * - ``tt``
     - 6.34
     - 7.75
     - 6.28
     - 7.54
   * - ``ss_cold``
     - 7.67
     - 9.59
     - 8.15
     - 10.08
   * - ``ss_hot``
     - 7.09
     - 8.53
     - 5.94
     - 7.02
   * - ``ff_cold``
     - 5.38
     - 6.63
     - 5.69
     - 6.89
   * - ``ff_hot``
     - 4.95
     - 5.91
     - 4.15
     - 4.78
   * - ``sf_cold``
     - 7.16
     - 8.96
     - 7.59
     - 9.42
   * - ``fs_cold``
     - 6.03
     - 7.47
     - 6.40
     - 7.83
   * - ``ss_hot_low_res``
     - 5.02
     - 6.03
     - 4.24
     - 4.99
   * - ``ff_cold_high_res``
     - 7.46
     - 9.46
     - 7.91
     - 9.82
   * - ``ff_hot_low_supply``
     - 5.05
     - 6.14
     - 4.23
     - 5.14
   * - ``ss_cold_high_supply``
     - 7.51
     - 9.30
     - 7.98
     - 9.78

Every sample opens its hold, and the ``fast`` line ends at most 0.0087% of
the supply without the coefficient and 0.0075% with it, both at ``ff_hot``.
Without the coefficient the hold is at least 4.95 us and the late release
at most 9.59 us over the samples. With it the hold is at least 4.15 us, and
one sample of 30 at ``ss_cold`` releases 10.08 us after its 90% point,
past the 10 us of ``core_fast_late``, which holds on parts without mismatch
only.

8 Simulation hazards
--------------------

The model of ``res_xhigh_po`` scales its body resistance by a factor that
falls with the voltage across a segment and turns negative at a few volts
for a 0.5 um segment, and at about 50 V for the 7.45 um segment. Newton steps
that overshoot, from guesses at 0 V or from gmin stepping, can settle in such
a state. The first trim chain used units of one 0.5 um segment and moved
there in DC sweeps. The units are now four parallel segments of 2.2 um, the
core benches start every transient from 0 V with ``uic``, which is exact at
0 V, and no core bench relies on an operating point from guesses. An
operating point at ``fs_cold`` and code 4 from guesses still landed at 30
times the current, which the first version of ``core_dc`` printed.
The start-up bench takes a truncation error of 0.5 in place of the
default 7, as the block's benches do. With the default one mismatch sample
at ``ss_hot`` stopped early in its run with its time step too small at a
trim switch, and at 1 the release of the hold still carried the resistor
chain of the block into a false state on some decks (tree notes, section 10).

ngspice ignores ``m=`` on the kit's ``res_xhigh_po`` subcircuits, so every
parallel segment is its own instance. ``m=`` on the kit's MOSFETs works.

The first start-up pull-up, one 0.42/20 PMOS device, meets a negative
``Pclm`` in the kit's model bin at the ``ss`` corners, which only the
start-up file's ``ng_nomodcheck`` lets run. A single 0.42/10 device avoids the
bin but held ``kick`` at 0.59 V against the 1/1 turn-off device at
``ff_cold``, with the current 5% high and ``fast`` held. The pull-up is now
two 0.42/10 devices in series and the turn-off device 2/1.

9 Resistor temperature coefficient
----------------------------------

ngspice 45 gives the body of the kit's ``res_xhigh_po`` none of its
temperature coefficients, because the body's value is an expression of its
voltage, and a segment reads the same at 0, 27 and 85 C (tree notes,
section 10). The heads are plain resistors, and ngspice applies their own
coefficients. The resistor study, ``make resistor-tc``, writes copies of
the core and block netlists in which each segment's effective length is
scaled by the kit's factor R(T)/R(25) at the run's temperature, with tc1 an
expression of the corner's sheet resistance, and runs the binding rows on
them with ``signoff sim`` at every corner and crossing, each at its own
temperature, beside the same runs on the plain netlists. Its figures below
come from one run of ``make resistor-tc`` at commit 8064f13, which took
21 min under ``taskset -c 2-7``.

The coefficient sets three sizes of the core, each listed below with the
reason that the study gave.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Device
     - Size
     - Reason
   * - Fixed segment ``XR0``
     - 2.85/7.45
     - With the coefficient the reset code gives 10.02 uA at TT and 27 C,
       and 9.94 uA without it, inside the ``nominal`` row either way.
   * - Canary resistor ``XRx``
     - 0.35/20
     - The canary must report full headroom at 85 C and 1.62 V with low
       resistors, where the core runs at 1.8 times its TT current, on every
       mismatch sample (section 7). It must also hold the delay on the
       300 us ramp at ``fs_cold`` until the sink reference of the tree has
       its headroom (tree notes, section 12).
   * - Timer ``XTd1`` to ``XTd3`` and ``XCt``
     - three 2.5/20 in series, two 5/8.9
     - The coefficient spreads the core current from 6.99 to 18.05 uA over
       the corners and crossings, 2.6 times, against the 2.5 times between
       the hold's 4 us and 10 us rows. Devices of the unit's width carry a
       larger share of the core current at the cold, slow corners than at
       the hot ones, which narrows the spread of the hold, and the
       capacitor centres it.

The copy current at the reset code and the reach of codes 0 and 7 are listed
below for every corner and crossing, from the ``core_dc`` runs of the study.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Corner
     - Without (uA)
     - With (uA)
     - With, against TT
     - Code 0, with (%)
     - Code 7, with (%)
   * - ``tt``
     - 9.94
     - 10.01
     - 1.00
     - -24.7
     - 31.8
   * - ``ss_cold``
     - 7.68
     - 7.07
     - 0.71
     - -23.9
     - 30.0
   * - ``ss_hot``
     - 9.80
     - 12.08
     - 1.21
     - -24.9
     - 32.3
   * - ``ff_cold``
     - 11.35
     - 10.49
     - 1.05
     - -25.1
     - 32.4
   * - ``ff_hot``
     - 14.52
     - 17.65
     - 1.76
     - -26.3
     - 35.4
   * - ``sf_cold``
     - 9.15
     - 8.44
     - 0.84
     - -24.4
     - 31.0
   * - ``fs_cold``
     - 9.16
     - 8.46
     - 0.85
     - -24.3
     - 31.0
   * - ``ss_hot_low_res``
     - 14.81
     - 18.05
     - 1.80
     - -26.5
     - 35.7
   * - ``ff_cold_high_res``
     - 7.58
     - 6.99
     - 0.70
     - -23.8
     - 29.9
   * - ``ff_hot_low_supply``
     - 14.48
     - 17.60
     - 1.76
     - -26.2
     - 35.2
   * - ``ss_cold_high_supply``
     - 7.70
     - 7.09
     - 0.71
     - -23.9
     - 30.1

With the coefficient the untrimmed current spans 6.99 to 18.05 uA, 0.70 to
1.80 times its TT value, against 7.58 to 14.81 uA without it. The branches
are sized for 0.7 to 1.9 times nominal (finding R5 of the design review),
and the block's rows hold at these currents (tree notes, section 10). At the
hot corners the coefficient raises the current by 21 to 23%, and at the
cold ones it lowers it by 7.5 to 7.9%. Codes 0 and 7 move the current by
-23.8 to -26.5% and +29.9 to +35.7%. A code is chosen at 27 C, where the
coefficient changes the resistor by 0.5%, so the reach against the 27 C
spread of section 6 stands.

The branch current at TT against temperature is listed below, from the dc
bench of the study at 0, 27 and 85 C, in uA.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - Without
     - With
     - With against without
   * - 0 C
     - 9.17
     - 8.47
     - 0.923
   * - 27 C
     - 9.94
     - 10.01
     - 1.007
   * - 85 C
     - 11.72
     - 14.34
     - 1.223

By I = 1/(2 un Cox (W/L) R^2), the hand check, the core current would
move by the square of the resistor's factor, 12% down at 0 C and 35% up at
85 C. The study finds 7.7% down and 22.3% up, the current going as R to the
power -1.35 (ln 1.223 / ln(1/0.862)), between the -1 of weak inversion and
the -2 of strong inversion, which puts the core's pair between the two. At
27 C the factor is 0.995, and the current rises by 0.7%, as the hand check
gives.

The hold and the late release are the two rows that the coefficient moves
most. They are listed below at every corner and crossing on the 1 us ramp,
in us, with the coefficient and without it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Hold, without
     - Hold, with
     - Late, without
     - Late, with
   * - ``tt``
     - 7.07
     - 7.03
     - 6.90
     - 6.86
   * - ``ss_cold``
     - 8.60
     - 9.19
     - 8.53
     - 9.12
   * - ``ss_hot``
     - 7.81
     - 6.56
     - 7.73
     - 6.50
   * - ``ff_cold``
     - 6.03
     - 6.43
     - 5.80
     - 6.19
   * - ``ff_hot``
     - 5.44
     - 4.62
     - 5.20
     - 4.39
   * - ``sf_cold``
     - 8.01
     - 8.55
     - 7.96
     - 8.50
   * - ``fs_cold``
     - 6.75
     - 7.20
     - 6.65
     - 7.09
   * - ``ss_hot_low_res``
     - 5.54
     - 4.68
     - 5.48
     - 4.64
   * - ``ff_cold_high_res``
     - 8.39
     - 8.97
     - 8.15
     - 8.73
   * - ``ff_hot_low_supply``
     - 5.50
     - 4.75
     - 5.40
     - 4.66
   * - ``ss_cold_high_supply``
     - 8.44
     - 9.03
     - 8.23
     - 8.82

With the coefficient the hold is at least 4.62 us (``ff_hot``) against
4 us, and the late release at most 9.12 us (``ss_cold``) against 10 us. The
coefficient spreads the core current by 2.6 times, and the window of the two
rows allows 2.5 times. The timer's share of the core current is larger at
the cold, slow corners, so the hold spreads by 2.0 times, with 15% of margin
at the short end and 9% at the long end on parts without mismatch (section 7
gives it under mismatch). Any later change of the core current or of the
timer devices must be run through the study.

10 Not done
-----------

The on-resistance of the trim switches against their segments was not
measured. The steps hold within 6.44 to 6.89% at the smallest over every
corner and crossing, which bounds its effect. The core has no layout yet,
so every core row stands on the schematic and is listed as "no layout
yet".

The hold's rows run on parts without mismatch. On 30 mismatch samples with
the resistor coefficient one part at ``ss_cold`` releases 10.08 us after its
90% point, past the 10 us of ``core_fast_late`` (section 7), so the window
is not yet held across parts at the cold, slow corners with the coefficient.
The comparator weighs an eighth of the core current against a tenth on
devices of 2 to 10 um2, and the canary is as small. They are not yet sized
for the 6 sigma of margin that the architecture, section 6.4, asks. Their
mismatch spreads the supply at which the delay starts by a sigma of 31 mV
at ``ss_cold`` on the 300 us ramp (section 7).
