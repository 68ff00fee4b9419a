.. ---------------------------------------------------------------------------
.. tree.rst  design notes of the lombias distribution tree and filters
.. ---------------------------------------------------------------------------

lombias distribution tree
=========================

1 Design
--------

``lombias`` is the whole bias generator, drawn in xschem in
``blocks/lombias/xschem/lombias.sch`` around the core of the core notes. The
core hands the tree three copies of its current. Its sinking copy feeds the
PMOS reference branch, its sourcing copy the bias unit of the NMOS
reference, which sets the NMOS cascode gate line, and a third copy, an
uncascoded 2.5/2 NMOS device with four fingers on the core's NMOS gate line
(pin ``sink_bias``), draws the bias current of the PMOS cascode gate line.

Each reference branch is a wide-swing cascode mirror primitive at the full
size of a branch, ``cascode_nfet_reference`` and ``cascode_pfet_reference``,
each with its bias unit and one output. The PMOS reference's output feeds
the NMOS reference, so the sinks copy the sources' reference through one
output of a source's size, and no core copy sets the sinks' current. This
departs from the lombias architecture, section 6.5, which copies the core
current once into each reference. The core's copies are small devices (20
and 40 um2), and with one for each reference the 30-sample run missed every
mismatch row (section 8).

No bias current depends on itself. The PMOS side runs from the core alone
and the NMOS side from the core and the PMOS side. A loop in which each side
biased the other's cascode would hold a zero-current state whose only way
out is leakage, with a growth time, by a hand estimate, of tens of
microseconds or more from a nanoampere. The NMOS reference's own output is tied to ``vss`` and
carries no current. It stands in the cell as a matched output, because the
primitive has at least one.

The four sinks are ``cascode_nfet_row`` and the four sources
``cascode_pfet_row``, each a row of four outputs without reference side,
on the filtered mirror gate line of their polarity and on the cascode gate
line of their reference. Mirror and cascode devices of every output are
those of the reference, so every output copies the reference current 1:1.

Each mirror gate line runs from its reference through a filter of 16 series
``res_xhigh_po_0p35`` segments 100 um long to the rows, with a MOS capacitor
to its own rail at the rows. The NMOS line's capacitor is a low-threshold
NMOS device to ``vss`` and the PMOS line's a low-threshold PMOS device to
``vdd``. A regular-threshold device biased at the mirror's own gate voltage
would sit near its threshold, where its capacitance falls to the depletion
value. The PMOS filter stands in the n-well at ``vdd``, so that its
parasitic capacitance ties the line to ``vdd`` as its capacitor does, and a
change of ``vdd`` reaches both ends of the filter alike.

A fast-settle switch shorts each filter while ``close`` is high, which a NOR
gate and an inverter make from the core's ``fast`` output and the ``settle``
pin. The NMOS line takes one NMOS switch, whose gate goes to ``vdd`` when it
closes, because that line starts at ground and runs at 0.55 to 0.63 V. The
PMOS line takes a transmission gate. Its NMOS half conducts at the line's
operating voltage, 0.47 V above ground at ``sf_cold``, where a PMOS switch
with its gate at ground stays open, and its PMOS half conducts near ``vdd``,
where the line starts after power-up or ``pd_out``. Every switch is
2/0.15.

``pd_out`` pulls the two reference gate nodes and the two cascode gate lines
to their rails through 1/0.15 devices, which turns every branch off. The
pull-downs stand on nodes of low impedance, not on the filtered lines, where
1 nA of leakage through the 11.8 Mohm filter would move the line by 12 mV,
about a third of the branch current. With ``settle`` high the closed switches
take the filtered lines to the rails as well.

The MOSFETs of the block and of the core carry the kit's junction areas for
one finger. The primitive subcircuits carry none, as the library writes them.

2 Pins
------

The pins of the block are those of the lombias architecture, section 6.1,
listed below in the order of the symbol and of ``.subckt lombias``.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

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
     - High turns the core and its start-up off
   * - ``pd_out``
     - input
     - High turns every branch off
   * - ``settle``
     - input
     - High closes the fast-settle switches
   * - ``sink1`` to ``sink4``
     - output
     - 10 uA into the block, from 0.4 to 1.4 V
   * - ``source1`` to ``source4``
     - output
     - 10 uA out of the block, from 0.4 to 1.4 V

3 Sizes
-------

The devices of the tree are listed below. Every output of a row and every
reference has twelve fingers, so its mirror device is 60/2.5 (NMOS,
150 um2) or 120/2.4 (PMOS, 288 um2). The primitive guide gives the cells'
bias units and layouts.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Part
     - Devices
     - Cell or instance
   * - NMOS reference
     - 12 fingers of 5/2.5 under 5/0.5 cascodes, bias unit, one output
     - ``cascode_nfet_reference``
   * - PMOS reference
     - 12 fingers of 10/2.4 under 10/0.6 cascodes, bias unit, one output
     - ``cascode_pfet_reference``
   * - Sinks
     - four outputs of the NMOS reference's size
     - ``cascode_nfet_row``
   * - Sources
     - four outputs of the PMOS reference's size
     - ``cascode_pfet_row``
   * - Filters
     - 16 ``res_xhigh_po_0p35`` of 100 um in series, each line
     - ``XFilterP1`` to ``16``, ``XFilterN1`` to ``16``
   * - Capacitors
     - ``pfet_01v8_lvt`` 10/10 six times, ``nfet_01v8_lvt`` 10/10 eight times
     - ``XCapacitorP``, ``XCapacitorN``
   * - Switches
     - NMOS 2/0.15 on the NMOS line, NMOS and PMOS 2/0.15 on the PMOS line
     - ``XSwitchN``, ``XSwitchPN``, ``XSwitchPP``
   * - Switch drive
     - NOR of ``fast`` and ``settle`` (1/0.15 and 0.5/0.15), inverter
     - ``XCloseFastP`` to ``XCloseN``
   * - Power-down
     - 1/0.15 pulls on both reference nodes and cascode lines, inverter
     - ``XPullReferenceP`` to ``XPullCascodeN``, ``XOutP``, ``XOutN``

4 Runs
------

The figures below come from three runs on the schematic netlist that
``make schematic`` writes, on the tree committed with the start-up bench and
the mismatch notes, in which the PMOS reference feeds the NMOS reference.
Figures of the earlier tree, in which a core copy fed each reference, are
named as such and come from the same runs at commit 92269fc. The first is
``signoff run signoff/lombias.toml``, which holds the block's rows at the
seven corners of the specification, the noise row at TT. The second is
``make crossings``, which runs the study configuration
``signoff/crossings.toml`` with ``signoff sim`` at the seven corners and the
four crossings of the core notes, and which CI never runs. The third is
``make noise-budget``, which splits the noise at TT into the budget's lines.

Every bench reaches its operating point by a supply ramp from 0 V, as the
core's benches do. An ``.op`` of the block lands in a false state at
``sf_cold`` with 354 uA in the sinks, and with source stepping alone it
misses the sinks by 6% at ``ff_hot``. The noise bench alone uses an
``.op``, at TT, where it matches the transient, and it prints nothing unless
every branch carries 5 to 20 uA and each filter reads 5 to 25 Mohm. The
dc, compliance, line and settle benches refuse in the same way a run whose
branches leave 5 to 25 uA. The startup bench refuses a run only over 25 uA,
so that a branch that never starts prints its figures and fails its rows. For the same reason the settle bench does not let
``pd_out`` fall at 1 us from an operating point. It holds ``settle`` high
from the start, ramps the supply over 1 us with ``pd_out`` high, and lets
``pd_out`` fall 40 us later, once the core runs. The compliance and line
benches sweep slowly in time instead of by ``.dc`` (section 10).

5 Headroom at each corner's current
-----------------------------------

The headroom of the first finger of sink 1 at 0.4 V and of source 1 at
1.4 V, and of the two references, is listed below in mV from the bench
``tree_headroom`` of ``make crossings``. Each cell gives the drain-source
voltage over the saturation voltage that the model reports. The supply is
the corner's, so the source at 1.4 V has 0.22 V across its two devices at
1.62 V. The last column is the branch current of the run.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Sink mirror
     - Sink cascode
     - Source mirror
     - Source cascode
     - Reference P mirror
     - Current (uA)
   * - tt
     - 139/72
     - 261/50
     - 226/86
     - 174/62
     - 230/86
     - 10.31
   * - ss_cold
     - 120/61
     - 280/44
     - 183/74
     - 37/59
     - 202/74
     - 7.95
   * - ss_hot
     - 159/85
     - 241/60
     - 197/96
     - 23/90
     - 253/96
     - 10.15
   * - ff_cold
     - 134/69
     - 266/46
     - 223/84
     - 357/59
     - 226/84
     - 11.79
   * - ff_hot
     - 178/95
     - 222/63
     - 279/109
     - 301/77
     - 283/109
     - 15.08
   * - sf_cold
     - 127/64
     - 273/45
     - 185/79
     - 35/62
     - 206/79
     - 9.48
   * - fs_cold
     - 125/64
     - 275/45
     - 190/78
     - 30/64
     - 217/78
     - 9.50
   * - ss_hot_low_res
     - 179/97
     - 221/64
     - 201/111
     - 19/115
     - 277/111
     - 15.39
   * - ff_cold_high_res
     - 120/61
     - 280/44
     - 206/73
     - 374/54
     - 209/73
     - 7.85
   * - ff_hot_low_supply
     - 177/95
     - 223/63
     - 202/109
     - 18/113
     - 279/109
     - 15.04
   * - ss_cold_high_supply
     - 121/61
     - 279/44
     - 202/74
     - 378/55
     - 205/74
     - 7.98

Every mirror device stays in saturation at both ends of the range, with at
least 59 mV over its saturation voltage on the sinks (``ss_cold`` and
``ff_cold_high_res``) and 90 mV on the sources (``ss_hot_low_res``). At
1.62 V the source cascode leaves saturation at 1.4 V, with 18 to 37 mV
across it, and the source mirror's drain falls from the reference's 202 to
279 mV to 183 to 202 mV. The mirror then still sets the current, which
moves by at most 0.84% over the range (section 9). The
reference's mirror drain-source voltage follows from the primitive's bias
unit at equal bias and input currents. It is about twice the 0.10 V of the
architecture's headroom table, which the table gives as a bound and not as a
value to copy. With it the source mirror keeps its saturation margin at
1.4 V.

6 Fast-settle switches
----------------------

The on-resistance of each switch at its line's own voltage is listed below,
from the bench ``switches`` of ``make crossings``. It starts the block with
``settle`` high and reads 1/gds of each device after 1 ms. The filter is
read on a copy of its 16 kit resistors held at the line's voltage in the
same run, because the closed switch hides the filter itself. The
transmission gate is its two devices in parallel.

.. list-table::
   :header-rows: 1
   :widths: 22 11 13 11 11 11 11 10

   * - Corner
     - NMOS line (V)
     - ``XSwitchN`` (kohm)
     - PMOS line (V)
     - ``XSwitchPN`` (kohm)
     - ``XSwitchPP`` (kohm)
     - Gate (kohm)
     - Filter (Mohm)
   * - tt
     - 0.586
     - 0.75
     - 0.727
     - 1.23
     - 557
     - 1.22
     - 11.8
   * - ss_cold
     - 0.610
     - 2.14
     - 0.506
     - 1.14
     - 338,790
     - 1.14
     - 13.6
   * - ss_hot
     - 0.562
     - 1.64
     - 0.633
     - 2.43
     - 597
     - 2.42
     - 13.6
   * - ff_cold
     - 0.595
     - 0.41
     - 0.866
     - 0.80
     - 65.3
     - 0.79
     - 10.0
   * - ff_hot
     - 0.552
     - 0.50
     - 0.987
     - 1.56
     - 6.05
     - 1.24
     - 10.0
   * - sf_cold
     - 0.574
     - 0.99
     - 0.468
     - 0.68
     - 1,490,800
     - 0.68
     - 11.8
   * - fs_cold
     - 0.630
     - 2.63
     - 0.546
     - 1.37
     - 8,320
     - 1.37
     - 11.8
   * - ss_hot_low_res
     - 0.586
     - 1.84
     - 0.602
     - 2.01
     - 953
     - 2.00
     - 10.0
   * - ff_cold_high_res
     - 0.577
     - 0.40
     - 0.889
     - 0.88
     - 45.8
     - 0.87
     - 13.6
   * - ff_hot_low_supply
     - 0.552
     - 1.00
     - 0.627
     - 1.35
     - 105
     - 1.34
     - 10.0
   * - ss_cold_high_supply
     - 0.610
     - 0.60
     - 0.866
     - 1.39
     - 513
     - 1.39
     - 13.6

Every closed switch is at most 2.63 kohm (``XSwitchN`` at ``fs_cold``),
0.022% of its filter. The PMOS half of the gate is open at the cold corners
at 1.62 V, 339 Mohm at ``ss_cold`` and 1.49 Gohm at ``sf_cold``, as finding
F1 of the design review foresaw, and the NMOS half carries the gate there.
The PMOS half carries the line near ``vdd``, where the line starts after
``pd_out``. A closed switch and the reference's 1/gm, about 4.5 kohm at
8 uA, leave a time constant near 0.07 us with the line's 9.6 pF, so the
lines settle at the rate at which the reference's current charges them.
The filters read the same at 0 C and 85 C, for the reason given in
section 10.

7 Noise
-------

The filters remove the noise of the core, the references and the cascode
bias at 100 kHz, where the noise row holds at TT. ngspice gives the kit's
resistor next to no thermal noise (section 10), so ``benches/noise.sp``
adds each filter's thermal noise as a current between its ends, at the
resistance measured in the same run, 11.79 and 11.80 Mohm at TT. Its
parameter ``filter_noise`` set to 0 takes that noise out. The noise of each
branch at TT is listed below in pA/rtHz, from the sign-off run and from
``signoff sim`` with ``--at filter_noise=0``. The four branches of a row
read the same.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Branch
     - 100 kHz
     - 100 kHz, filters noiseless
     - 1 kHz
     - 1 kHz, filters noiseless
   * - Sinks
     - 3.577
     - 3.312
     - 100.14
     - 65.39
   * - Sources
     - 1.816
     - 1.510
     - 84.85
     - 61.48

The budget of architecture section 6.7 is listed below against each of its
lines measured, from ``make noise-budget``. It reads ngspice's noise
contribution of every device of sink 1 and source 1 and groups them, and it
fails unless the groups add up to ngspice's total within 0.1%.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Line at 100 kHz (pA/rtHz)
     - Budget
     - Sink 1
     - Source 1
   * - Output mirror device, thermal and flicker
     - 3.0
     - 3.170
     - 1.466
   * - Cascode device
     - 0.5
     - 0.149
     - 0.010
   * - Filter resistor
     - 1.5
     - 1.350
     - 1.009
   * - Core, copies and reference after the filter
     - 2.5
     - 0.948
     - 0.359
   * - Total, root sum of squares
     - 4.2
     - 3.576
     - 1.816

The sink's mirror device exceeds its line by 0.17 pA/rtHz, with 2.38 of
thermal and 2.09 of flicker noise, and the sink's total stays 0.62 under
the budget and 1.42 under the row. The sink's core and reference line
comes mostly through the unfiltered cascode gate line. It read 1.431 on
the earlier tree, where the core's sourcing copy fed the NMOS reference and
a PMOS reference output biased the cascode line, and 0.948 with the two
swapped (section 1). In a
scratch run of this tree, 1 uF on both cascode lines brought the sinks to
3.46 pA/rtHz and the sources to 1.79. The row holds without it, so the
cascode lines are left unfiltered. The filter
time constants are 108 us (NMOS line, 9.16 pF) and 113 us (PMOS line,
9.59 pF), against the 50 us minimum of finding R2. The filter line agrees
with gm sqrt(4kTR)/abs(1 + jwRC) from the run's gm, R and C within 1.6% on
the sinks (1.373 against 1.350) and 0.4% on the sources (1.013 against
1.009).

At 1 kHz the filters' corner, near 1.4 kHz, leaves their own noise almost
unfiltered. It gives 75.9 of the sinks' 100.1 pA/rtHz and 58.5 of the
sources' 84.9, and the core and reference give 63.7 and 61.3. The sinks'
core and reference line rose from 39.7 with the tree of section 1, because
the PMOS reference's flicker noise now reaches the NMOS reference. The stretch
row ``flicker`` (20 pA/rtHz) is out of reach with this filter, and a longer
time constant would lengthen every settling after the switches open.

8 Results on the schematic
--------------------------

The rows of the block on the schematic are listed below, from the sign-off
run at the seven corners, each with its worst figure and where it fell.
Every row without layout also stands in ``signoff/pending`` as not yet
extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 42

   * - Row
     - Limit
     - Worst
     - Where
   * - ``nominal``
     - 9.5 to 10.5 uA
     - 10.33 uA
     - tt, the sinks (sources 10.32 uA)
   * - ``compliance``
     - at most 2%
     - 0.598%
     - ss_hot, the sources (sinks at most 0.366%, fs_cold)
   * - ``line``
     - at most 3%
     - 0.378%
     - ff_hot, the sinks (sources at most 0.332%, ss_cold)
   * - ``noise``
     - at most 5 pA/rtHz
     - 3.58 pA/rtHz
     - tt, the sinks (sources 1.82 pA/rtHz)
   * - ``fast_settle``
     - at most 4 us
     - 1.54 us
     - ss_cold, the sinks (sources 1.08 us)
   * - ``startup``
     - at most 20 us
     - 1.48 us
     - ss_cold, 1 us ramp, 0 us at every corner on the 1 ms ramp
   * - ``startup_final``
     - at least 5 uA
     - 7.96 uA
     - ss_cold, 1 ms ramp
   * - ``startup_ramps``
     - at most 20 us
     - 0 us
     - ss_cold, sf_cold and fs_cold, 30, 100 and 300 us ramps
   * - ``startup_ramps_final``
     - at least 5 uA
     - 7.96 uA
     - ss_cold, 300 us ramp
   * - ``mismatch_*``
     - sigma at most 1%
     - 0.84%
     - tt, 30 samples, sink 2 (0.56 to 0.84%, 0.64 to 0.68% over 500)
   * - ``flicker`` (stretch)
     - at most 20 pA/rtHz
     - 100.1 pA/rtHz
     - tt, missed
   * - ``overhead`` (stretch)
     - at most 30 uA
     - 105.4 uA
     - ff_hot, missed at every corner (54.9 uA at ss_cold)
   * - ``untrimmed`` (stretch)
     - at most 25%
     - 51.1%
     - ff_cold at 85 C, missed there and at 0 C (18.1%) and 27 C (28.1%)

The four branches of a row print the same figure on the schematic, which
has no mismatch. With a core copy for each reference, the tree of the
previous issue missed every mismatch row at 1.40 to 1.75%, with an error
common to each row of 1.53% rms. Feeding the NMOS reference from the PMOS
reference brought the common part to 0.46% on the same 30 samples, and the
mismatch notes give the 500-sample run and its split. The sinks now settle
after the sources, because the NMOS reference waits for the PMOS
reference, and ``fast_settle`` rose from 1.08 to 1.54 us. The ``line`` row
rose from 0.333 to 0.378%, the sink noise fell from 3.73 to 3.58 pA/rtHz,
and ``flicker`` rose from 86.9 to 100.1 pA/rtHz (section 7). The
``overhead`` row counts the
core with its bias branches, start-up and timer, three copies and two
reference branches with their bias units, about 55 to 105 uA beside the 30 uA
of the stretch row. The architecture's budgets, section 6.7, expected about
50 uA. ``untrimmed`` at ``ff_cold`` is high at 27 C already, because the
fast corner with low resistors runs at 1.28 times nominal.

9 Compliance at the crossings
-----------------------------

Finding R5 of the design review sized the branches for the largest
untrimmed current of the corner they work at. The compliance bench at every
corner and at the two low-resistor crossings at 85 C and 1.62 V, from
``make crossings``, is listed below. The low-resistor crossings run the
block at 1.5 times nominal.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Sinks (%)
     - Sources (%)
     - Current (uA)
   * - tt
     - 0.315
     - 0.055
     - 10.33
   * - ss_cold
     - 0.359
     - 0.245
     - 7.97
   * - ss_hot
     - 0.254
     - 0.598
     - 10.17
   * - ff_cold
     - 0.355
     - 0.065
     - 11.81
   * - ff_hot
     - 0.252
     - 0.048
     - 15.11
   * - sf_cold
     - 0.348
     - 0.278
     - 9.50
   * - fs_cold
     - 0.366
     - 0.306
     - 9.52
   * - ss_hot_low_res
     - 0.214
     - 0.835
     - 15.41
   * - ff_hot_low_supply
     - 0.253
     - 0.810
     - 15.07

The same runs at trim code 7, a third more current, gave 0.732% on the
sources at ``ss_hot``, 0.221% at ``ff_hot``, 1.086% at ``ss_hot_low_res``
and 1.052% at ``ff_hot_low_supply``, with the sinks at most 0.253%. They
stand in for the resistor's temperature coefficient, which ngspice leaves
out (section 10) and which would raise the current at 85 C by about 17%.
Every figure is under the 2% row, and the largest is 0.92 points below it.
The four crossings also ran the dc and settle benches, the block's shortest,
with branch currents of 7.86 to 15.41 uA and settling times of 0.60 to
1.57 us, and the startup bench (section 12).

10 Simulation notes
-------------------

The kit's ``res_xhigh_po`` is a subcircuit whose body is an expression of
the voltage across it, and ngspice 45 handles it in ways the benches must
allow for. Each case below was found in a run of the tree.

* **No thermal noise.** A 2.58 Mohm segment showed 1.93 nV/rtHz at 100 kHz
  against the 206 nV/rtHz of 4kTR. The noise bench therefore adds each
  filter's thermal noise as a current between its ends, at the resistance
  measured in the same run. The unit test ``noise.test`` fails if the kit's
  resistor gains the noise, so that the bench would not count it twice.
  The core's resistor is noiseless in the same way and is not added. In a
  scratch run its noise raised the sinks from 3.734 to 3.741 pA/rtHz.
* **No temperature coefficient.** A 0.35/100 segment reads 737.38 kohm at
  0, 27 and 85 C, while the kit gives it tc1 = -1.47e-3 and tc2 = 2.7e-6,
  4.2% more at 0 C and 7.6% less at 85 C than at 27 C. Every figure at 0 and
  85 C, of the core and of the tree, lacks that change. By I = 1/(2 un Cox
  (W/L) R^2) the core's current would be about 8% lower at 0 C and 17%
  higher at 85 C. Section 9 covers the hot compliance with trim code 7.
* **A false state of the resistor chain.** With the default truncation
  error (trtol 7), a time step of 2 to 5 us across the release of the
  fast-settle hold carried the core's resistor chain to hundreds of volts,
  where the model's resistance turns negative, and the run settled there
  with 100 to 900 uA in the branches. It struck the compliance bench at
  ``ss_cold``, the dc bench at ``ff_cold`` and 27 C and the headroom study
  at ``ss_cold`` in earlier runs of the tree. Junction areas on
  the schematic's MOSFETs clamp the taps below ground but not above the
  supply. Every block bench and study now sets ``trtol=1``. With it one
  sample of 500 in the first ``make mc500`` run still ended in that state,
  after a 0.4 us step at the release, and the dc bench now also limits its
  step to 1 us, with which the sample settles normally (mismatch notes,
  section 7). The startup bench limits its step to 1 us or less. The
  benches' guards void a run that ends in the state.
* **Filters and slow sweeps.** The open filters lag a moving output or
  supply, an error in proportion to the sweep rate. In scratch runs at
  ``ss_cold``, on the schematic before its junction areas were added, the
  compliance sweep read 0.97% on the sources at 10 mV/us against 0.25% at
  5 mV/ms, and a supply creep of 1 mV/us read 0.17% against 0.33% at
  10 mV/ms. The benches sweep at those slow rates, where twice and ten times
  the rate moved the figures by 0.009 and 0.011 points.
* **Charge injection.** When the fast-settle switches open after the
  start-up hold, the branch currents step by -0.2 to -0.3% on the sinks and
  +0.07 to +0.17% on the sources, and recover through the filters within
  about 0.5 ms, in the same scratch runs at ``tt``, ``ss_cold`` and
  ``ff_hot``. The dc bench reads 1 ms after the supply ramp.

11 Cascode gate short on the sink line
--------------------------------------

Finding R6 of the design review asks for the margin of the planted
cascode-gate short on the sink line at every corner, with the final sizes.
``make crossings`` writes ``lombias_shorted``, the block with the nets
``line_n`` and ``cascode_n`` merged by ``study/tree/shorted.tcl``, and runs
two study decks on it that print what the benches would. Those decks carry
no guard, because every shorted sink leaves 5 to 25 uA. The results are
listed below against the unshorted block.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Compliance, sinks (%)
     - Margin over 2% (points)
     - Sink current (uA)
     - Times unshorted
   * - tt
     - 4.73
     - 2.73
     - 62.3
     - 6.0
   * - ss_cold
     - 5.05
     - 3.05
     - 48.1
     - 6.0
   * - ss_hot
     - 4.03
     - 2.03
     - 61.3
     - 6.0
   * - ff_cold
     - 5.26
     - 3.26
     - 71.3
     - 6.0
   * - ff_hot
     - 4.24
     - 2.24
     - 91.1
     - 6.0
   * - sf_cold
     - 5.04
     - 3.04
     - 57.4
     - 6.0
   * - fs_cold
     - 5.24
     - 3.24
     - 57.4
     - 6.0

The short ties the sinks' mirror gates to the cascode line, which the bias
unit holds about 0.15 V above the reference's gate, so every sink carries
six times its current. The sources do not move. The short fails the
compliance row by at least 2.0 points at every corner, and it moves the
nominal row most, from 10.33 to 62.3 uA at TT against 10.5 uA. Both catch
the short on the schematic. The fault entries come with the block layout,
and there the benches' 5 to 25 uA guard voids the shorted runs instead of
printing a failing figure. Whether signoff counts a voided run as a catch
is for that issue to settle.

12 Start-up
-----------

The startup bench ramps the supply from 0 V over ``{ramp}`` with
``pd_core``, ``pd_out`` and ``settle`` low and the reset code on the trim
pins, which follow the supply as the trim register's outputs do. It runs to
200 us after the ramp's end, with a maximum time step of a thousandth of the
ramp, between 0.1 and 1 us. Each branch prints ``final_ua``, its current at
the end, and ``settle_us``, the time from the ramp's end to the last moment
under 90% of that current, 0 if the branch is there before the ramp ends. A
branch that ends under 5 uA prints 200 us. ``startup.test`` runs the bench
on a stand-in cell of known currents and checks both figures, the 5 uA edge
from either side and the 25 uA guard.

The bench at the seven corners and at every ramp is listed below, from one
``signoff sim signoff/lombias.toml startup`` run at the five ramps, a wider
set than the 23 runs that CI makes, and from ``make crossings`` at the four
crossings. Each cell gives the largest ``settle_us`` and the smallest
``final_ua`` of the eight branches.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - 1 us ramp (us)
     - Slower ramps (us)
     - Final current (uA)
   * - tt
     - 1.02
     - 0
     - 10.32
   * - ss_cold
     - 1.48
     - 0
     - 7.96
   * - ss_hot
     - 1.08
     - 0
     - 10.16
   * - ff_cold
     - 0.84
     - 0
     - 11.80
   * - ff_hot
     - 0.56
     - 0
     - 15.10
   * - sf_cold
     - 1.25
     - 0
     - 9.49
   * - fs_cold
     - 1.26
     - 0
     - 9.51
   * - ss_hot_low_res
     - 0.74
     - 0
     - 15.41
   * - ff_cold_high_res
     - 1.31
     - 0
     - 7.86
   * - ff_hot_low_supply
     - 0.71
     - 0
     - 15.05
   * - ss_cold_high_supply
     - 1.29
     - 0
     - 7.99

The slower ramps are 30 us, 100 us, 300 us and 1 ms at the seven corners
and 300 us and 1 ms at the crossings. On them every branch reaches 90%
before the ramp ends, at 231 to 244 us of the 300 us ramp at ``ss_cold``,
because the fast-settle hold keeps the lines on their references until the
core has its full headroom (core notes). After the 1 us ramp the lines
settle through the closed switches within 1.48 us, inside the hold's
minimum of 4.75 us, and the worst branch is a sink, whose reference waits
for the PMOS reference. No failure was found, so no row was added.

``make crossings`` also starts the block at trim code 0, the lowest current
the register can hold, as after a supply dip that keeps a loaded code, at
``ss_cold``, ``sf_cold`` and ``fs_cold`` on the 1 us, 300 us and 1 ms
ramps. The branches settle within 1.90 us of the 1 us ramp and before the
slower ramps end, at 5.99 uA (``ss_cold``), 7.09 and 7.10 uA.

13 Open items
-------------

The items below remain open, each also in
``signoff/pending`` or in the closing note.

* Every row holds on the schematic only. The block has no layout.
* The stretch rows ``flicker``, ``overhead`` and ``untrimmed`` miss.
* The temperature figures lack the resistor's temperature coefficient
  (section 10).
* The sink cascode line is not filtered and carries most of the sinks'
  0.95 pA/rtHz of core and reference noise (section 7). The sinks meet the
  noise row with 1.42 pA/rtHz to spare.
* The NMOS reference is fed from the PMOS reference, not from a core copy
  as the lombias architecture, section 6.5, draws it (section 1).
