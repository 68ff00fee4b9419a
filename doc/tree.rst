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
     - High closes the fast-settle switches. Hold it high for at least 4 us,
       the limit of the ``fast_settle`` row, after ``pd_out`` falls and after
       every trim change, because with it low each gate line settles through
       its filter alone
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

The figures below come from four runs on the schematic netlist that
``make schematic`` writes, on the tree in which the PMOS reference feeds the
NMOS reference. The first is ``signoff run signoff/lombias.toml`` of
``.ci/run`` on a clean clone of commit 8064f13, whose core carries the
fast-settle hold of the core notes, section 1. It holds the block's rows at
the seven corners of the specification, the noise row at TT. The second is
``make crossings`` at commit 6ea1798, which runs the study configuration
``signoff/crossings.toml`` with ``signoff sim`` at the seven corners and the
four crossings of the core notes, and which CI never runs. Commit 8064f13
changes only the core's own benches, so the block benches and netlists of
that run are those of commit 8064f13. The third is ``make resistor-tc`` at
commit 8064f13, the resistor study of section 10. The fourth is ``make
noise-budget`` at commit b02c7f8, which splits the noise at TT into the
budget's lines. The sign-off at commit 8064f13 gives the noise of every
branch at TT, at 100 kHz and 1 kHz, to the digits that the sign-off at
commit b02c7f8 gave. Figures of other commits are named with their commit.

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
``tree_headroom`` of ``make crossings`` at commit 6ea1798. Each cell gives
the drain-source voltage over the saturation voltage that the model
reports. The supply is the corner's, so the source at 1.4 V has 0.22 V
across its two devices at 1.62 V. The last column is the branch current of
the run.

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
     - 137/71
     - 263/50
     - 224/85
     - 176/62
     - 229/85
     - 9.94
   * - ss_cold
     - 119/61
     - 281/44
     - 182/73
     - 38/58
     - 201/73
     - 7.67
   * - ss_hot
     - 157/84
     - 243/59
     - 197/95
     - 23/89
     - 251/95
     - 9.79
   * - ff_cold
     - 133/68
     - 267/46
     - 221/83
     - 359/59
     - 224/83
     - 11.34
   * - ff_hot
     - 175/94
     - 225/63
     - 277/107
     - 303/76
     - 280/107
     - 14.51
   * - sf_cold
     - 126/64
     - 274/45
     - 184/78
     - 36/61
     - 205/78
     - 9.14
   * - fs_cold
     - 124/64
     - 276/45
     - 189/77
     - 31/63
     - 215/77
     - 9.15
   * - ss_hot_low_res
     - 177/95
     - 223/64
     - 200/109
     - 20/112
     - 274/109
     - 14.80
   * - ff_cold_high_res
     - 119/60
     - 281/43
     - 205/72
     - 375/54
     - 208/72
     - 7.58
   * - ff_hot_low_supply
     - 175/94
     - 225/63
     - 201/107
     - 19/111
     - 277/107
     - 14.46
   * - ss_cold_high_supply
     - 119/61
     - 281/44
     - 201/73
     - 379/54
     - 204/73
     - 7.70

Every mirror device stays in saturation at both ends of the range, with at
least 58 mV over its saturation voltage on the sinks (``ss_cold`` and
``ss_cold_high_supply``) and 91 mV on the sources (``ss_hot_low_res``). At
1.62 V the source cascode leaves saturation at 1.4 V, with 19 to 38 mV
across it, and the source mirror's drain falls from the reference's 201 to
277 mV to 182 to 201 mV. The mirror then still sets the current, which
moves by at most 0.81% over the range (section 9). The
reference's mirror drain-source voltage follows from the primitive's bias
unit at equal bias and input currents. It is about twice the 0.10 V of the
architecture's headroom table, which the table gives as a bound and not as a
value to copy. With it the source mirror keeps its saturation margin at
1.4 V.

6 Fast-settle switches
----------------------

The on-resistance of each switch at its line's own voltage is listed below,
from the bench ``switches`` of ``make crossings`` at commit 6ea1798. It
starts the block with ``settle`` high and reads 1/gds of each device after
1 ms. The filter is read on a copy of its 16 kit resistors held at the
line's voltage in the same run, because the closed switch hides the filter
itself. The transmission gate is its two devices in parallel.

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
     - 0.585
     - 0.74
     - 0.729
     - 1.24
     - 536
     - 1.24
     - 11.8
   * - ss_cold
     - 0.609
     - 2.12
     - 0.508
     - 1.15
     - 322,840
     - 1.15
     - 13.6
   * - ss_hot
     - 0.560
     - 1.62
     - 0.636
     - 2.47
     - 574
     - 2.46
     - 13.6
   * - ff_cold
     - 0.594
     - 0.41
     - 0.868
     - 0.81
     - 63.0
     - 0.80
     - 10.0
   * - ff_hot
     - 0.550
     - 0.50
     - 0.990
     - 1.59
     - 5.97
     - 1.25
     - 10.0
   * - sf_cold
     - 0.572
     - 0.98
     - 0.470
     - 0.68
     - 1,408,000
     - 0.68
     - 11.8
   * - fs_cold
     - 0.628
     - 2.59
     - 0.548
     - 1.39
     - 7,996
     - 1.39
     - 11.8
   * - ss_hot_low_res
     - 0.584
     - 1.82
     - 0.605
     - 2.04
     - 909
     - 2.04
     - 10.0
   * - ff_cold_high_res
     - 0.576
     - 0.40
     - 0.891
     - 0.89
     - 44.5
     - 0.87
     - 13.6
   * - ff_hot_low_supply
     - 0.550
     - 0.99
     - 0.630
     - 1.37
     - 101
     - 1.35
     - 10.0
   * - ss_cold_high_supply
     - 0.609
     - 0.60
     - 0.868
     - 1.41
     - 494
     - 1.40
     - 13.6

Every closed switch is at most 2.59 kohm (``XSwitchN`` at ``fs_cold``),
0.022% of its filter. The PMOS half of the gate is open at the cold corners
at 1.62 V, 323 Mohm at ``ss_cold`` and 1.41 Gohm at ``sf_cold``, as finding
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
branch at TT is listed below in pA/rtHz, from the sign-off run at commit
8064f13 and from ``signoff sim`` with ``--at filter_noise=0`` at commit
b02c7f8. The four branches of a row read the same.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Branch
     - 100 kHz
     - 100 kHz, filters noiseless
     - 1 kHz
     - 1 kHz, filters noiseless
   * - Sinks
     - 3.486
     - 3.232
     - 97.00
     - 63.36
   * - Sources
     - 1.773
     - 1.478
     - 82.25
     - 59.59

The budget of architecture section 6.7 is listed below against each of its
lines measured, from ``make noise-budget`` at commit b02c7f8. It reads
ngspice's noise contribution of every device of sink 1 and source 1 and
groups them, and it fails unless the groups add up to ngspice's total
within 0.1%.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Line at 100 kHz (pA/rtHz)
     - Budget
     - Sink 1
     - Source 1
   * - Output mirror device, thermal and flicker
     - 3.0
     - 3.094
     - 1.437
   * - Cascode device
     - 0.5
     - 0.147
     - 0.010
   * - Filter resistor
     - 1.5
     - 1.308
     - 0.979
   * - Core, copies and reference after the filter
     - 2.5
     - 0.922
     - 0.347
   * - Total, root sum of squares
     - 4.2
     - 3.486
     - 1.773

The sink's mirror device exceeds its line by 0.09 pA/rtHz, with 2.33 of
thermal and 2.03 of flicker noise, and the sink's total stays 0.71 under
the budget and 1.51 under the row. The sink's core and reference line
comes mostly through the unfiltered cascode gate line. It read 1.431 on
the earlier tree, where the core's sourcing copy fed the NMOS reference and
a PMOS reference output biased the cascode line, and 0.922 with the two
swapped (section 1). In a
scratch run of the tree at commit 4f4235b, where the sign-off read 3.58 and
1.82 pA/rtHz, 1 uF on both cascode lines brought the sinks to 3.46 pA/rtHz
and the sources to 1.79. The row holds without it, so the
cascode lines are left unfiltered. The filter
time constants are 108 us (NMOS line, 9.15 pF) and 113 us (PMOS line,
9.57 pF), against the 50 us minimum of finding R2. The filter line agrees
with gm sqrt(4kTR)/abs(1 + jwRC) from the run's gm, R and C within 1.7% on
the sinks (1.330 against 1.308) and 0.5% on the sources (0.984 against
0.979).

At 1 kHz the filters' corner, near 1.4 kHz, leaves their own noise almost
unfiltered. It gives 73.5 of the sinks' 97.0 pA/rtHz and 56.7 of the
sources' 82.3, and the core and reference give 61.7 and 59.4. The sinks'
core and reference line rose from 39.7 with the tree of section 1, because
the PMOS reference's flicker noise now reaches the NMOS reference. The stretch
row ``flicker`` (20 pA/rtHz) is out of reach with this filter, and a longer
time constant would lengthen every settling after the switches open.

8 Results on the schematic
--------------------------

The rows of the block on the schematic are listed below, from the sign-off
run of ``.ci/run`` at commit 8064f13 at the seven corners, each with its
worst figure and where it fell. Every row without layout also stands in
``signoff/pending`` as not yet extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 20 16 42

   * - Row
     - Limit
     - Worst
     - Where
   * - ``nominal``
     - 9.5 to 10.5 uA
     - 9.94 uA
     - tt, the sources (sinks 9.95 uA)
   * - ``compliance``
     - at most 2%
     - 0.582%
     - ss_hot, the sources (sinks at most 0.372%, fs_cold)
   * - ``line``
     - at most 3%
     - 0.335%
     - ss_cold, the sources (sinks at most 0.324%, also ss_cold)
   * - ``noise``
     - at most 5 pA/rtHz
     - 3.49 pA/rtHz
     - tt, the sinks (sources 1.77 pA/rtHz)
   * - ``fast_settle``
     - at most 4 us
     - 1.59 us
     - ss_cold, the sinks (sources 1.12 us)
   * - ``startup``
     - at most 20 us
     - 1.57 us
     - ss_cold, 1 us ramp, 0 us at every corner on the 1 ms ramp
   * - ``startup_final``
     - at least 5 uA
     - 7.67 uA
     - ss_cold, 1 ms ramp
   * - ``startup_ramps``
     - at most 20 us
     - 0 us
     - ss_cold, sf_cold and fs_cold, 30, 100 and 300 us ramps
   * - ``startup_ramps_final``
     - at least 5 uA
     - 7.67 uA
     - ss_cold, 300 us ramp
   * - ``fast_release``
     - at most 10%
     - 0.0087%
     - ff_hot, 30 samples, sample 17 (under 0.0001% at tt and ss_cold)
   * - ``mismatch_*``
     - sigma at most 1%
     - 0.77%
     - tt, 30 samples, source 4 (rows 0.57 to 0.77%)
   * - ``mismatch_*``
     - sigma at most 1%
     - 0.86%
     - ss_cold, 30 samples, source 4 (rows 0.63 to 0.86%)
   * - ``flicker`` (stretch)
     - at most 20 pA/rtHz
     - 97.0 pA/rtHz
     - tt, missed
   * - ``overhead`` (stretch)
     - at most 30 uA
     - 101.3 uA
     - ff_hot, missed at every corner (53.1 uA at ss_cold)
   * - ``untrimmed`` (stretch)
     - at most 25%
     - 45.3%
     - ff_cold at 85 C, missed there only (at most 23.3% at 0 C and 27 C)

The four branches of a row print the same figure on the schematic, which
has no mismatch. The mismatch rows read the dc bench on 30 mismatch
samples at TT and ``ss_cold``, and each reads 11% higher at ``ss_cold``,
the corner of the lowest current, than at TT. With a core copy for each
reference, the tree at commit 92269fc missed every mismatch row at 1.40 to
1.75%, with an error common to each row of 1.53% rms. Feeding the NMOS
reference from the PMOS reference brought the common part to 0.46% on the
same 30 samples at commit 4f4235b. The mismatch notes give the 500-sample
run of that commit, 0.64 to 0.68%, and its split.

``fast_release`` reads the ``fast`` line against the supply at the end of
the dc bench, on the same 30 samples at TT and ``ss_cold`` and on 30 at
``ff_hot``, the corner where the core's hold device leaks most. A hold that
never opens leaves both filters shorted with correct branch currents, so
the row judges the line itself. The line ends under 0.01% of the supply in
every sample.

The last call of ``make crossings`` at commit 6ea1798 reads the same line
with the dc bench on 30 mismatch samples at every corner and crossing, in
330 runs of which none failed. Its largest value is 0.0087% of the
supply, at ``ff_hot`` in sample 17, and 0.0063% at ``ff_hot_low_supply``,
the corner and the crossing of fast devices at 85 C. Elsewhere the largest
is 3.8e-4% at ``ss_hot`` and ``ss_hot_low_res``, 1.5e-4% at the corners
and crossings at 0 C and 7.7e-5% at TT.

The sinks settle after the sources, because the NMOS reference waits for
the PMOS reference. The ``overhead`` row counts the core with its bias
branches, start-up and timer, three copies and two reference branches with
their bias units, about 53 to 101 uA beside the 30 uA of the stretch row.
The architecture's budgets, section 6.7, expected about 50 uA.
``untrimmed`` at ``ff_cold`` is high at 27 C already, because the fast
corner with low resistors runs at 1.23 times nominal there.

9 Compliance at the crossings
-----------------------------

Finding R5 of the design review sized the branches for the largest
untrimmed current of the corner they work at. The compliance bench at every
corner and at the two low-resistor crossings at 85 C and 1.62 V, from
``make crossings`` at commit 6ea1798, is listed below. The current is the
largest branch current of the dc bench in the same run. The low-resistor
crossings run the block at 1.5 times nominal.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Sinks (%)
     - Sources (%)
     - Current (uA)
   * - tt
     - 0.320
     - 0.055
     - 9.95
   * - ss_cold
     - 0.364
     - 0.238
     - 7.68
   * - ss_hot
     - 0.257
     - 0.582
     - 9.81
   * - ff_cold
     - 0.361
     - 0.065
     - 11.37
   * - ff_hot
     - 0.256
     - 0.048
     - 14.53
   * - sf_cold
     - 0.354
     - 0.268
     - 9.16
   * - fs_cold
     - 0.372
     - 0.297
     - 9.17
   * - ss_hot_low_res
     - 0.217
     - 0.807
     - 14.82
   * - ff_hot_low_supply
     - 0.257
     - 0.796
     - 14.49

The same runs at trim code 7, a third more current, gave 0.718% on the
sources at ``ss_hot``, 0.045% at ``ff_hot``, 1.047% at ``ss_hot_low_res``
and 1.018% at ``ff_hot_low_supply``, with the sinks at most 0.232%. The
resistor study of section 10 runs the compliance bench with the kit's
coefficient applied. Every figure is under the 2% row, and the largest is
0.95 points below it. The four crossings also ran the dc and settle
benches, the block's shortest, with branch currents of 7.59 to 14.82 uA and
settling times of 0.62 to 1.62 us, and the startup bench (section 12).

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
* **No temperature coefficient of the body.** A 0.35/100 segment reads
  737.38 kohm at 0, 27 and 85 C at TT, 737.16 kohm of it the body. The
  kit's body model gives tc1 = -1.47e-3 - 5e-7 rs, with the sheet resistance
  rs in ohms (-2.47e-3 at 2000 ohm/sq, -2.62e-3 at 2300 and -2.32e-3 at
  1700), tc2 = 2.7e-6 and tnom = 25 C. ngspice applies none of it, because
  the body is an expression of its voltage, so the flat body is the body at
  25 C. With the kit's coefficients R(0), R(27) and R(85) are 1.063, 0.995
  and 0.862 times R(25) at 2000 ohm/sq, and R(0)/R(27) and R(85)/R(27) are
  1.069 and 0.866. An earlier version of this note took tc1 as -1.47e-3
  and referred it to 27 C, which gave 1.042 and 0.924 and a core current
  8% lower at 0 C and 17% higher at 85 C. The heads are plain resistors,
  and ngspice applies their own coefficients. Scaling the length leaves
  three terms of the model slightly off. The segment's mismatch sigma goes
  as one over the square root of its length, 7.5 to 7.7% higher at 85 C and 3%
  lower at 0 C than the real part's, which moves only the core's common
  current and no mismatch row. Its poly capacitance to the substrate
  follows the length, 13.5% less at 85 C on about 480 um2 of filter poly
  beside the 9.6 pF filter capacitor. Its voltage term moved the body by
  under 1e-6 in ``scale.test``. The resistor study, ``make
  resistor-tc``, scales each segment's effective length by R(T)/R(25) in a
  copy of the netlists and runs the binding rows on it at every corner and
  crossing (core notes, section 9). In ``make resistor-tc`` at commit
  8064f13 the coefficient moves the core current by -7.5 to -7.9% at the
  cold corners, +21.5 to +23.3% at the hot ones and +0.7% at TT and 27 C.
  The worst of each row over the study's runs is listed below, with the
  coefficient and without it, from the same run. The study holds the ramp
  rows at every corner and crossing, where the sign-off holds them at the
  three cold corners.

  .. list-table::
     :header-rows: 1
     :widths: 24 20 28 28

     * - Row
       - Limit
       - With the coefficient
       - Without it
     * - ``nominal``
       - at least 9.5, at most 10.5
       - 10.02 uA, tt
       - 9.943 uA, tt
     * - ``overhead``
       - at most 30
       - 122.8 uA, ff_cold at 85 C
       - 101.3 uA, ff_cold at 85 C
     * - ``untrimmed``
       - at most 25
       - 76.62 %, ff_cold at 85 C
       - 45.29 %, ff_cold at 85 C
     * - ``compliance``
       - at most 2
       - 0.9601 %, ss_hot_low_res
       - 0.8073 %, ss_hot_low_res
     * - ``line``
       - at most 3
       - 0.3419 %, ss_cold
       - 0.335 %, ss_cold
     * - ``core_line``
       - at most 0.5
       - 0.2587 %, ss_cold
       - 0.2539 %, ss_cold
     * - ``core_trim_step``
       - at least 1
       - 6.358 %, ff_cold_high_res
       - 6.437 %, ff_cold_high_res
     * - ``fast_settle``
       - at most 4
       - 1.746 us, ff_cold_high_res
       - 1.621 us, ff_cold_high_res
     * - ``startup``
       - at most 20
       - 1.691 us, ss_cold ramp=1u
       - 1.571 us, ss_cold ramp=1u
     * - ``startup_final``
       - at least 5
       - 6.99 uA, ff_cold_high_res ramp=1m
       - 7.585 uA, ff_cold_high_res ramp=1m
     * - ``core_startup``
       - at most 5
       - 0 us, tt ramp=1u
       - 0 us, tt ramp=1u
     * - ``core_final``
       - at least 5
       - 6.985 uA, ff_cold_high_res ramp=1m
       - 7.58 uA, ff_cold_high_res ramp=1m
     * - ``core_fast_hold``
       - at least 4
       - 4.621 us, ff_hot ramp=1u
       - 5.442 us, ff_hot ramp=1u
     * - ``core_fast_late``
       - at most 10
       - 9.124 us, ss_cold ramp=1u
       - 8.534 us, ss_cold ramp=1u
     * - ``core_release``
       - at least 90
       - 98.93 %, ss_cold_high_supply ramp=1m
       - 98.88 %, ss_cold_high_supply ramp=1m
     * - ``core_startup_ramps``
       - at most 5
       - 0 us, tt ramp=30u
       - 0 us, tt ramp=30u
     * - ``core_final_ramps``
       - at least 5
       - 6.985 uA, ff_cold_high_res ramp=100u
       - 7.58 uA, ff_cold_high_res ramp=100u
     * - ``core_fast_hold_ramps``
       - at least 4
       - 7.729 us, fs_cold ramp=30u
       - 7.519 us, fs_cold ramp=30u
     * - ``core_fast_late_ramps``
       - at most 10
       - 3.484 us, sf_cold ramp=30u
       - 3.297 us, sf_cold ramp=30u
     * - ``core_release_ramps``
       - at least 90
       - 99.23 %, ss_cold_high_supply ramp=300u
       - 99.2 %, ss_cold_high_supply ramp=300u
     * - ``startup_ramps``
       - at most 20
       - 0 us, tt ramp=30u
       - 0 us, tt ramp=30u
     * - ``startup_ramps_final``
       - at least 5
       - 6.99 uA, ff_cold_high_res ramp=300u
       - 7.586 uA, ff_cold_high_res ramp=300u

  Every binding row holds with the coefficient. The rows that it moves
  most are the core's hold and late release, whose margins the core notes
  give, and ``compliance``, which rises to 0.960% at ``ss_hot_low_res``
  with 18 uA in the sources. ``scale.test`` checks the copies against a
  plain resistor with the kit's coefficients within 0.1%, and fails if
  ngspice starts to apply the coefficient itself, where the study would
  count it twice. In the first full run of the study the dc bench without
  the coefficient fell into the false state below at ``ss``, 1.62 V, 0 C
  and low resistors, a condition outside the corners and crossings that
  the study's temperature levels had reached through the crossings'
  configuration. The study now runs its levels on the block's own
  configuration, and the case is named in section 13.
* **A false state of the resistor chain.** With the default truncation
  error (trtol 7), a time step of 2 to 5 us across the release of the
  fast-settle hold carried the core's resistor chain to hundreds of volts,
  where the model's resistance turns negative, and the run settled there
  with 100 to 900 uA in the branches. It struck the compliance bench at
  ``ss_cold``, the dc bench at ``ff_cold`` and 27 C and the headroom study
  at ``ss_cold`` in earlier runs of the tree. Junction areas on
  the schematic's MOSFETs clamp the taps below ground but not above the
  supply. The block's benches that start from a supply ramp and the core's
  start-up, dc and line benches set ``trtol=0.5``, and the tree's study
  decks ``trtol=1``. At ``trtol=1`` one sample of 500 in the first ``make
  mc500`` run still ended in that state, after a 0.4 us step at the
  release, and the dc bench also limits its step to 1 us, with which the
  sample settles normally (mismatch notes, section 7). Later cores still
  let the release carry the chain there at ``trtol=1``, each time as the
  timer crossed the threshold of the fast inverter. This struck the
  start-up at ``ff_hot`` on the 1 ms ramp on the core of commit a39be0e,
  one dc sample at ``ss_cold`` in the sign-off at commit 4ed57a4 and the
  resistor study's start-up at ``ff_hot_low_supply`` on the 300 us ramp at
  commit 4ed57a4, and each of the three ran through at ``trtol=0.5``. In
  ``make resistor-tc`` at commit 6ea1798 the core's line bench, then still
  at the default truncation error, ended in the state on the plain netlist
  at ``ss_hot_low_res`` with the copies at 355 and 589 uA, and read
  ``core_line`` at 60.92%. The study judges only its runs with the
  coefficient and passed. At commit 8064f13 the same run reads 0.173%. The
  startup bench limits its step to 1 us or less. The benches' guards void a
  run that ends in the state with more than 25 uA in a branch.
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
no guard, because every shorted sink leaves 5 to 25 uA. The results of
``make crossings`` at commit 6ea1798 are listed below against the unshorted
block.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Compliance, sinks (%)
     - Margin over 2% (points)
     - Sink current (uA)
     - Times unshorted
   * - tt
     - 4.79
     - 2.79
     - 60.1
     - 6.0
   * - ss_cold
     - 5.11
     - 3.11
     - 46.4
     - 6.0
   * - ss_hot
     - 4.07
     - 2.07
     - 59.1
     - 6.0
   * - ff_cold
     - 5.32
     - 3.32
     - 68.6
     - 6.0
   * - ff_hot
     - 4.29
     - 2.29
     - 87.6
     - 6.0
   * - sf_cold
     - 5.10
     - 3.10
     - 55.4
     - 6.0
   * - fs_cold
     - 5.31
     - 3.31
     - 55.3
     - 6.0

The short ties the sinks' mirror gates to the cascode line, which the bias
unit holds about 0.15 V above the reference's gate, so every sink carries
six times its current. The sources do not move. The short fails the
compliance row by at least 2.0 points at every corner, and it moves the
nominal row most, from 9.95 to 60.1 uA at TT against 10.5 uA. Both catch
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

The bench at every corner and ramp is listed below. The sign-off run of
``.ci/run`` at commit 8064f13 gives the 1 us and 1 ms ramps at the seven
corners and the 30, 100 and 300 us ramps at the three cold ones. The calls
of ``make resistor-tc`` at the same commit without the coefficient add
those three ramps at ``tt``, ``ss_hot``, ``ff_cold`` and ``ff_hot``, and
they print the same figures as the sign-off in each of the 23 runs that
both made. ``make crossings`` at commit 6ea1798 gives the four crossings.
Each cell gives the largest ``settle_us`` and the smallest ``final_ua`` of
the eight branches.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - 1 us ramp (us)
     - Slower ramps (us)
     - Final current (uA)
   * - tt
     - 1.10
     - 0
     - 9.94
   * - ss_cold
     - 1.57
     - 0
     - 7.67
   * - ss_hot
     - 1.16
     - 0
     - 9.79
   * - ff_cold
     - 0.91
     - 0
     - 11.35
   * - ff_hot
     - 0.62
     - 0
     - 14.52
   * - sf_cold
     - 1.33
     - 0
     - 9.14
   * - fs_cold
     - 1.34
     - 0
     - 9.07
   * - ss_hot_low_res
     - 0.80
     - 0
     - 14.80
   * - ff_cold_high_res
     - 1.40
     - 0
     - 7.59
   * - ff_hot_low_supply
     - 0.77
     - 0
     - 14.47
   * - ss_cold_high_supply
     - 1.39
     - 0
     - 7.70

The slower ramps are 30 us, 100 us, 300 us and 1 ms at the seven corners
and 300 us and 1 ms at the crossings. On them every branch reaches 90%
before the ramp ends, at 230 to 244 us of the 300 us ramp at ``ss_cold``,
because the fast-settle hold keeps the lines on their references until the
core has its full headroom (core notes). After the 1 us ramp the lines
settle through the closed switches within 1.57 us, inside the hold, which
lasts at least 5.44 us in the sign-off run and 4.62 us with the resistor
coefficient (section 10). The worst branch is a sink, whose reference waits
for the PMOS reference. No failure was found, so no row was added.

``make crossings`` also starts the block at trim code 0, the lowest current
the register can hold, as after a supply dip that keeps a loaded code, at
``ss_cold``, ``sf_cold`` and ``fs_cold`` on the 1 us, 300 us and 1 ms ramps.
At commit 6ea1798 the branches settle within 2.01 us of the 1 us ramp and
end at no less than 5.80 uA (``ss_cold``) and 6.89 uA (``sf_cold``). On the
slower ramps they settle before the ramp ends, except the sinks at
``fs_cold`` on the 300 us ramp, which last pass 90% of their current at the
run's end 91.2 us after it. That current, 6.51 uA, is still under the
6.87 uA of the sinks on the 1 ms ramp, so the sinks reach 90% of their
settled current later still. The canary resistor of 0.35/20 (core notes,
section 9) reports full headroom before the NMOS reference, which the PMOS
reference feeds, has its headroom at code 0, and the open filter then
carries the sink line for the rest of the run. A longer canary resistor
holds the delay later on a slow ramp but reports full headroom at a higher
supply at the hot corners at 1.62 V, because the canary's drop grows with
the core current while the headroom the core needs falls with temperature.
The case is not a row, since the register resets to code 4 at power-up, and
it is listed in section 13.

13 Open items
-------------

The items below remain open, each also in
``signoff/pending`` or in the closing note.

* Every row holds on the schematic only. The block has no layout.
* The stretch rows ``flicker``, ``overhead`` and ``untrimmed`` miss.
* ngspice leaves out the resistor body's temperature coefficient, so the
  sign-off's figures at 0 and 85 C lack it. The resistor study stands in
  (section 10), and ``signoff/pending`` keeps the row ``study:resistor_tc``.
* At trim code 0 on the 300 us ramp at ``fs_cold`` the sinks are still
  settling at the end of the 200 us run in ``make crossings`` at commit
  6ea1798 (section 12). A canary that tracks the tree's headroom as well as
  the core's would mend it.
* The canary and the comparator that reads it are as small as the core's
  copies, and mismatch spreads the supply at which they report full
  headroom (core notes, section 10). They are not yet sized for the
  6 sigma of margin that the architecture, section 6.4, asks.
* In the first full run of the resistor study the dc bench fell into the
  resistor chain's false state without the coefficient at ``ss``, 1.62 V,
  0 C and low resistors (section 10). That condition is in no
  configuration now, and no bench has been run there since.
* The sink cascode line is not filtered and carries most of the sinks'
  0.92 pA/rtHz of core and reference noise (section 7). The sinks meet the
  noise row with 1.51 pA/rtHz to spare.
* The NMOS reference is fed from the PMOS reference, not from a core copy
  as the lombias architecture, section 6.5, draws it (section 1).
