.. ---------------------------------------------------------------------------
.. design_review.rst  review table of the lombias design
.. ---------------------------------------------------------------------------

==============================
lombias design review table
==============================

1 Scope
=======

This table keeps one row for each finding, R1 to R10, of the lombias design
review, one row for each case, S1 to S5, of a second reading of the
lombias architecture, and one row for each fault, F1 to F5, of the review of
the changed parts, and one row for each fault of the review of the layout
plan and of the designer's reading of the schematic that is built so far.
Each row gives the failing case, its severity, the fix or the reason there
is none, and the test or run that covers it with its state. A row claims no
more than its state says.

2 Findings of the first review
==============================

Severity names what a case costs if it is left alone. A binding or a
stretch row may fail, a check may be unable to fail, or the build may be
blocked. The findings of the lombias design review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 24 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The filter was given 2.3 time constants, enough for 90% of the gate
       voltage but not of the current. At 5 us the current reached 90% after
       19 to 27 us, so the 1 us ramp fails the 20 us ``startup`` row at every
       corner.
     - binding row at risk
     - The start-up budget counts the branch current (lombias architecture,
       section 6.7). Fast-settle switches separate settling from filtering,
       as in R2.
     - The startup bench on the schematic with the 1 us ramp at every corner,
       and an ideal-step deck that checks the filter's settling on its own.
     - Built on the schematic. The ``startup`` rows hold at every corner in
       ``signoff run signoff/lombias.toml``, at most 1.53 us after the 1 us
       ramp (``ss_cold``) and 0 us after the 1 ms ramp, with at least
       7.67 uA at the end. In ``filter_step.test`` the open NMOS line of the
       tree reaches 90% of the current in 3.95 time constants on an ideal
       step at TT, 0.84 of tau ln(Vfinal (gm/I) / ln(1/0.9)), and its gate
       stands 5.17 mV short at that moment against the 5.14 mV of
       ln(1/0.9)/(gm/I). The plan's 4 to 5.5 time constants assume a linear
       capacitor, and the test lists the MOS capacitor's 3.95 as a miss.
   * - R2
     - The filter resistor adds 4.0 pA/rtHz at 100 kHz for 430 kohm and
       4.8 us, above the 3.0 pA/rtHz given to the whole gate line. At 2.9 us,
       the longest time constant start-up allows, the source branch reaches
       5.02 pA/rtHz with no core noise.
     - binding row at risk
     - A fast-settle switch shorts each filter resistor while the start-up
       delay runs or ``settle`` is high. With the switches open the time
       constant is at least 50 us, and the noise budget carries a
       filter-resistor line.
     - The noise bench at TT, run once with noiseless and once with noisy
       filter resistors, and the startup bench with the switches.
     - Built on the schematic. The filters are 11.8 Mohm with time
       constants of 108 and 113 us, and ``benches/noise.sp`` takes
       ``filter_noise``. The sinks read 3.49 pA/rtHz with the filter's noise
       and 3.23 without it, the sources 1.77 and 1.48 (tree notes, section
       7). ngspice gives the kit's resistor next to no thermal noise, so the
       bench adds it. The startup bench holds every branch within 1.53 us of
       the ramp's end through the closed switches (R1).
   * - R3
     - An uncascoded core moves its current by 4.3 to 4.8% over 1.62 to
       1.98 V, and the sources by 5.7 to 8.7% with the copy devices, against
       the 3% ``line`` row. Longer devices do not help.
     - binding row at risk
     - The non-diode core devices and both copy devices are wide-swing
       cascodes, and the core PMOS is W/L 40 to 50. The line row is budgeted
       part by part to 1.5%.
     - The line bench on the schematic at TT, ``ss_cold`` and ``sf_cold``,
       with the core on its own as a check of its budget line.
     - Built on the schematic. The core row ``core_line`` (at most 0.5%)
       holds on the schematic at every corner in ``signoff run
       signoff/lombias.toml``, worst 0.254% at ``ss_cold``. The core without
       its cascodes moves by 4.5 to 5.8% in ``make core-study``, within 15%
       of a gds/id estimate. The device headroom at ``ss_cold`` and
       ``sf_cold`` is in the core notes, section 3. The block's ``line``
       row holds on the schematic at every corner, worst 0.335% at
       ``ss_cold`` (tree notes, section 8).
   * - R4
     - With the 150 um2 rule at W/L 50 and a half-size PMOS reference, the
       sources come to 0.84 to 0.99%. That fails the 1% mismatch row for many
       30-sample seeds.
     - binding row at risk
     - The references run at the full 10 uA and size, and the source outputs
       and the PMOS reference get about 300 um2 at W/L near 50. Per-output and
       common errors are separate budget lines against a target of 0.75%.
     - The 30-sample dc bench on the schematic and after extraction, and
       ``make mc500``, each set against the budget's breakdown.
     - Built on the schematic. With a core copy for each reference the
       30-sample rows missed at 1.40 to 1.75%, an error of 1.53% common to
       each row. The NMOS reference now takes its current from an output of
       the PMOS reference, so the core's copy error drops out of the rows.
       The rows then hold at 0.57 to 0.84% at TT and 0.63 to 0.93% at
       ``ss_cold`` in ``signoff run signoff/lombias.toml``. At commit
       4f4235b ``make mc500`` gave 0.64 to 0.68% over 500 samples at TT,
       with per-output parts of 0.49% and a common part of 0.45%, under the
       0.75% target. A hand estimate from the per-output parts gives the
       common part as 0.446% (mismatch notes, sections 4 and 5). Not yet
       after extraction.
   * - R5
     - The untrimmed current reaches 1.4 to 1.6 times nominal at the 85 C,
       1.62 V crossings with low resistors. A source branch sized for 10 uA
       then moves 2.4 to 2.5%, above the 2% ``compliance`` row.
     - binding row at risk
     - Every branch is sized for the untrimmed current of the corner it works
       at. The crossings are studied on the schematic before the layout.
     - The compliance bench at every corner and at both low-resistor
       crossings, on the schematic and after extraction.
     - Built on the schematic. The sources move at most 0.582% at the
       corners (``ss_hot``) and 0.807% at the crossings
       (``ss_hot_low_res``), 1.047% at trim code 7 there, against 2%
       (``make crossings``, tree notes, section 9). Not yet after
       extraction.
   * - R6
     - Shared gate lines turn every branch into a self-cascode under the
       cascode-gate short, and the branches still work. The compliance row
       catches it only at the cold sink corners, by 0.1% or less.
     - check cannot fail
     - The short is planted on the sink line and its margin is recorded at
       every corner. Where compliance does not fail clearly, the entry stays
       as a listed miss beside a second entry on the row the short moves
       most, and the cascode is never narrowed.
     - The fault run at every corner, on the schematic and after extraction.
     - Studied on the schematic. With the sink line shorted, the sinks move
       4.07 to 5.32% over the range, 2.1 to 3.3 points over the row, and
       carry six times their current, 60.1 uA at TT, so the nominal row is
       the one the short moves most (tree notes, section 11). The fault
       entries come with the block layout.
   * - R7
     - ``off_na`` and ``supply_na`` are upper bounds only, so a block whose
       branches stay off after ``enable`` passes them. No bench measured the
       release of ``pd_core`` after reset or the branches when ``ready``
       rises.
     - check cannot fail
     - The binding row ``powerdown_ready`` requires every branch at 90% of
       its final current when ``ready`` rises, at every corner. The
       ``pd_out_stuck`` fault must fail it.
     - The powerdown bench at every corner, and the ``pd_out_stuck`` fault.
     - Not built yet.
   * - R8
     - ``xschem -n -s -q -x`` wrote the top level as comments, so the netlist
       had no ``.subckt lombias`` for LVS or the schematic benches. With an
       empty HOME it found no symbols and exited 10.
     - build blocked
     - The project commits its own ``xschemrc`` and netlists with
       ``--preinit 'set top_is_subckt 1'``. ``make`` fails unless the
       netlist holds ``.subckt lombias`` with the pins of lombias
       architecture, section 6.1.
     - A unit test that netlists the block from a clean HOME and checks the
       ``.subckt`` line and its pins.
     - Built for the core. ``tests/unit/netlist.test`` netlists a test block
       from an empty HOME in ``make test`` and checks its ``.subckt`` line
       against its symbol, with failing cases. ``make schematic`` netlists
       ``lombias_core`` and fails unless ``checks/netlist.tcl`` finds
       ``.subckt lombias_core`` with its symbol's pins, and does the same
       for ``lombias`` with the pins of section 6.1. The check also fails on
       two element names of a subcircuit that differ only in case.
   * - R9
     - Under capacitance-only extraction two identical devices show no DC
       offset however they are wired, so ``pair_offset`` would pass any
       layout.
     - check cannot fail
     - The primitives are extracted with ``parasitics = "rc"``. Each
       device's source current runs through that device's own source route
       to its pin, so an asymmetric route shows as offset.
     - A test layout of the pair with a one-sided source tap, which must show
       a larger offset than the symmetric pair.
     - Built. ``tests/unit/r9.test`` runs a pair with a one-sided source tap
       through the pair bench at TT in ``make test`` and requires a larger
       offset than the symmetric pair.
   * - R10
     - Steps of 7% around reset code 4 reach -24% to +23%, short of +-25%,
       while the untrimmed current spans 0.7 to 1.5 times nominal over the
       corners.
     - stretch row at risk
     - The step and the reset code are chosen from the untrimmed spread
       simulated on the schematic.
     - ``trimmed_pct`` and ``error_pct`` from the trim and dc benches at
       ``ss_cold`` and ``ff_hot``.
     - Core part built. ``core_dc`` loops the eight codes in one run. Steps
       of 6.4 to 11.2% reach -24.0 to -25.6% and +30.4 to +33.7% from reset
       code 4 at every corner and crossing in ``make core-study``, against a
       27 C spread of 0.84 to 1.24 times TT. ``core_trim_step`` holds at
       every corner, smallest step 6.44% at ``ss_hot``. The dc bench prints
       ``error_pct``, 45.3% at worst (``ff_cold`` at 85 C), and
       ``trimmed_pct`` comes with the trim bench.

3 Cases of the second reading
=============================

A second reading of the lombias architecture found five further cases. They
are listed below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 24 22 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - ``ready_pct`` divides the current at the rising edge of ``ready`` by
       the current at the end of the run, which may still be settling or be
       leakage. A restart that leaves a branch at 60% of its settled current,
       or a ``pd_out`` stuck high, can then pass.
     - check cannot fail
     - The powerdown bench divides by the same branch's operating-point
       current at that corner and trim code, taken with ``pd_core``,
       ``pd_out`` and ``settle`` tied low.
     - The powerdown bench at every corner, and the ``pd_out_stuck`` fault.
     - Not built yet. The powerdown bench comes with the control logic and
       is listed under ``lombias:*`` and ``control:sequencer`` in the pending
       list.
   * - S2
     - On a supply ramp between 1 us and 1 ms, for example 300 us, the
       self-timed fast-settle delay can end while the core is still short of
       headroom. The open 50 us filter then settles late.
     - binding row at risk
     - The start-up circuit starts the delay only once the core has its full
       headroom, and restarts it whenever the headroom is lost. Project rows
       are added for ramps of 30, 100 and 300 us.
     - The startup bench at every corner on the 30, 100 and 300 us ramps, as
       project rows.
     - Built on the schematic. A canary branch starts the delay and
       restarts it whenever it is starved. The ``core_startup`` rows and
       their ``_ramps`` twins hold on the schematic in ``signoff run
       signoff/lombias.toml`` at commit 8064f13, hold at least 5.44 us,
       release at most 8.53 us after the later of the 90% point and the
       ramp's end, and release current at least 99.17%. On the 300 us ramp
       at ``ss_cold`` the delay starts 6 mV of supply after the copy reaches
       99%. The block's ``startup_ramps`` rows hold at ``ss_cold``,
       ``sf_cold`` and ``fs_cold``, where every branch is at 90% before the
       30, 100 and 300 us ramps end (0 us), with at least 7.67 uA. At the
       four crossings the block settles at most 1.40 us after the 1 us ramp
       and before the end of the 300 us and 1 ms ramps (tree notes, section
       12).
   * - S3
     - ``trimmed_pct`` takes the best code at each temperature, which hides
       the drift of the trimmed current with temperature.
     - stretch row at risk
     - The trim bench chooses the code at 27 C for each corner, then prints
       the error of that same code at the run's temperature.
     - ``trimmed_pct`` from the trim bench at each corner of the ``trimmed``
       row.
     - Not built yet. The trim bench is listed under ``lombias:*``.
   * - S4
     - ``ready`` stays high while a trim load moves the branch currents, so
       it no longer means that the branches have settled.
     - binding row at risk
     - The sequencer lowers ``ready`` on every trim load. It raises
       ``ready`` only ``OUT_CYCLES`` cycles after the last ``settle`` pulse
       ends, during power-up as well.
     - A unit test of the sequencer that loads a trim code during power-up
       and after ``ready`` has risen.
     - Not built yet. The sequencer is listed under ``control:sequencer``.
   * - S5
     - A common-source pair primitive cannot build the core's NMOS pair,
       whose unit device has its source at ``vss`` and whose K-wide device
       has its source on the resistor.
     - build blocked
     - The pair primitive has separate pins ``source_a`` and ``source_b``, a
       ``-ratio`` option that gives B that many times A's units, and no
       diffusion shared between its two devices. Sources that are common
       are joined outside the cell.
     - The pair bench and the checks of ``signoff/primitives.toml`` on
       ``pair_nfet_medium``.
     - Fixed in the pair primitive. The 1:4 NMOS pair ``pair_nfet_medium``
       passes DRC, LVS and ``pair_offset`` at every corner in
       ``signoff/primitives.toml``, whose run at commit ``b44db65`` ends in
       ``SIGNOFF PASS``.

4 Faults of the review of the changed parts
============================================

The review of the changed parts found five faults in the plan itself. They
are listed below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 24 22 12

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - F1
     - The PMOS gate line sits about 0.5 V above ground at ``ss_cold``,
       where a PMOS fast-settle switch with its gate at ground stays open.
     - binding row at risk
     - NMOS switches with their gates driven to ``vdd``, or transmission
       gates, on both lines.
     - A tree row of the settling through closed switches at every corner.
     - Built on the schematic. The NMOS line takes an NMOS switch and the
       PMOS line a transmission gate, all 2/0.15, at most 2.59 kohm closed.
       The project row ``fast_settle`` holds every branch at 90% within
       1.59 us of ``pd_out`` falling from the rails (``ss_cold``), against
       4 us, and at most 1.62 us at the crossings (tree notes, sections 6
       and 9).
   * - F2
     - The copies reach 90% some tens of microseconds before full headroom
       on a slow ramp, so a hold counted from the 90% point cannot stay
       under 10 us.
     - binding row at risk
     - The upper bound counts from the later of the 90% point and the
       ramp's end. The lower bound and the release current hold at every
       ramp.
     - ``core_fast_late``, ``core_fast_hold`` and ``core_release`` and their
       ``_ramps`` twins.
     - Built. The rows hold on the schematic at every corner and ramp in
       ``signoff run signoff/lombias.toml`` at commit 8064f13, the late
       time at most 8.53 us at ``ss_cold`` on the 1 us ramp.
   * - F3
     - With a lower bound only, and loads stepping up by 7%, an unsettled
       branch passes ``trim_ready``.
     - check cannot fail
     - The row is two-sided, the bench loads code 2 over 6 and 6 over 2,
       and a fault keeps ``ready`` high through a load.
     - ``trim_ready`` and the ``ready_kept_on_load`` fault.
     - Not built yet. They come with the control logic.
   * - F4
     - signoff runs each parameter value as a run of its own, so no run can
       print the step between adjacent trim codes.
     - check cannot fail
     - The eight codes are looped inside one deck with ``alterparam`` and
       ``reset``, which keep a sample's mismatch.
     - ``core_trim_step``, and ``trim_monotonic`` later.
     - Built for the core. ``benches/core_dc.sp`` loops the codes and
       prints the smallest signed step, 6.44% at ``ss_hot``.
   * - F5
     - Ramps at every corner took CI past its budget.
     - build blocked
     - The ramps between the tested ones are held at the three cold corners
       only, and every closing note gives the CI wall time on two cores.
     - The wall time of ``.ci/run`` under ``taskset -c 0,1``.
     - Built for the core, the tree and its start-up. The core adds 67
       ngspice runs, as the budget counts them, 30 of them the mismatch
       samples of ``core_fast_release``. All of them are transients,
       because ``core_dc`` and ``core_line`` reach their operating points by
       supply ramps (core notes, sections 4 and 8). The tree adds 134 runs,
       133 of them transients: dc 112 (seven corners, 30 mismatch samples at
       each of TT, ``ss_cold`` and ``ff_hot`` and 15 at the temperatures of
       ``untrimmed``), compliance, line and settle 7 each, and noise 1. The
       start-up bench adds 23 transients, 14 at the seven corners on the
       1 us and 1 ms ramps and 9 on the three ramps at the cold corners, for
       157 block runs. ``.ci/run`` took 1845 s on two cores at 8064f13,
       with 1520 s for ``signoff/lombias.toml``.

5 Faults of the review of the layout plan
==========================================

The review of the layout plan found five faults, L1 to L5. Each gets its
row with the issue that builds its fix, and the row built so far is listed
below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 24 22 12

   * - Fault
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L4
     - The flat body that ngspice shows is R(25), not R(27). A study scaled
       against 27 C is 0.5% off everywhere, a test band of 0.5% passes
       that, and a study at 0 and 85 C alone never shows that at TT and
       27 C the current is 0.7% higher than the benches show, about
       10.4 uA against the 10.5 uA of the ``nominal`` row.
     - binding row at risk
     - The resistor study scales each body by the kit's R(T)/R(25), with tc1
       at the corner's sheet resistance, and runs TT at 27 C. Its test holds
       0.1% with a 27 C case. The reset code's current is centred on 10 uA
       with the coefficient applied.
     - ``scale.test`` (segments of 0.35/100 and 2.85/2.2 at 0, 27 and 85 C
       and three sheet resistances against a plain resistor with the kit's
       coefficients, and copies with a swapped sign, no tc2 or a 27 C
       reference, each of which must leave the 0.1% band), ``make
       resistor-tc``, and ``make resistor-ci`` in CI.
     - Built on the schematic. Every case of ``scale.test`` holds. With the
       coefficient the reset code gave 10.40 uA at TT and 27 C on the old
       core. The fixed segment of 7.45 um now gives 10.02 uA with the
       coefficient and 9.94 uA without it in ``make resistor-tc``
       at commit fe53a45, and every binding row holds with the coefficient at every
       corner and crossing (core notes, section 9).

6 Findings of the designer's reading of the schematic
======================================================

The designer's reading of the schematic found four cases, D1 to D4. The row
built so far is listed below with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 24 22 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D4
     - A hold stuck closed shorts both filters with correct currents.
     - noise row at risk
     - ``headroom`` swings to the rails, the hold device is 1/0.5.
     - ``fast_release`` and ``core_fast_release``, 30 samples.
     - Built on the schematic. The comparator awaits its 6 sigma sizing.
