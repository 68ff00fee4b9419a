.. ---------------------------------------------------------------------------
.. mismatch.rst  branch mismatch of lombias on the schematic
.. ---------------------------------------------------------------------------

lombias branch mismatch
=======================

1 Row and target
----------------

Each mismatch row takes one branch's deviation from the mean of all eight
branches in the same sample, ``sinkK_dev_pct`` or ``sourceK_dev_pct`` of the
dc bench, and holds its sigma over 30 samples at TT and at ``ss_cold``,
the corner of the lowest branch current, to at most 1%. The lombias
architecture, section 6.7, sets a design target of 0.75% for every branch,
because 30 samples estimate a sigma only to about 13%, and keeps the error
of each output and the error common to a row as two budget lines. It gives
the two lines no values of their own, only the target for their root sum of
squares.

2 Where the errors arise
------------------------

Every output of a row is a copy of its reference at the full size of a
branch, so its error against its row's mean is the per-output part. It is
set by the output devices alone. The error that the four branches of a row
share is set upstream of the row, and against the mean of all eight it
appears as half the difference between the sink row and the source row.
Because the eight deviations of a sample sum to zero, the common part is the
same for both rows.

The core's sinking copy feeds the PMOS reference, and one output of the PMOS
reference, of a source's size, feeds the NMOS reference (tree notes,
section 1). The core's copy error therefore moves all eight branches alike
and drops out of the row. What stays between the rows is the PMOS output
that feeds the NMOS reference against the mean of the four sources, and the
mean of the four sinks against the NMOS reference device.

3 Runs
------

The figures below come from two runs on the schematic netlist of the tree
committed with these notes (commit 4f4235b), before the resistor study
lowered the core current by 3.8% at TT (core notes, section 9). They have
not been run again since, and the locked rows now also hold at
``ss_cold``, which these notes do not cover yet. ``make mc500`` runs ``signoff sim
signoff/lombias.toml dc --corner tt --samples 500 --schematic`` and then
``study/mismatch/split.tcl`` on its run folder, which writes the table of
section 4 into ``doc/mismatch_table.rst``. It took 18 min 55 s under
``taskset -c 2-7``, and all 500 samples gave figures. The 30-sample rows
come from ``signoff run signoff/lombias.toml``. Both use the fixed seeds of
signoff, so the first 30 samples of ``make mc500`` are those of the rows.

4 Results
---------

The sigma of each branch over 500 samples and its two parts are listed
below. The sigma is the sample deviation over N - 1, as signoff takes it,
and the script's sigmas match signoff's to every printed digit.

.. include:: mismatch_table.rst

Against the budget, the per-output part is 0.49% rms on both rows, the
common part 0.45%, and their root sum of squares 0.66%, under the 0.75%
target. Every branch meets the target over 500 samples, 0.64 to 0.68%.

The eight rows in the 30-sample sign-off run read 0.56 to 0.84%, all under
1%. Sink 2 stands at 0.84%, over the target, which the spread of a
30-sample estimate allows. Its 500-sample sigma is 0.66%.

5 Hand check of the common part
-------------------------------

Let each output device of a row carry an independent error of sigma s. A
source's per-output part is its output's error less the mean of four, with
sigma s sqrt(3/4), so the measured 0.489% gives s = 0.565% for the PMOS
outputs, and 0.488% gives 0.563% for the NMOS outputs. The difference of
the row means is the feeding PMOS output less the mean of four sources, plus
the mean of four sinks less the NMOS reference device, with variance
1.25 s_p^2 + 1.25 s_n^2. Its half, the common part, comes to 0.446% by hand
against the 0.448% of the run. A tree in which a copy of its own fed each
reference would add the two copies' errors here.

6 Tree before the change
------------------------

The first Monte Carlo run of the tree, the 30-sample rows of ``signoff run
signoff/lombias.toml`` at commit 92269fc, fed the NMOS reference from the
core's sourcing copy, 40 um2 of PMOS against the core's 40 um2 diode, and
the PMOS reference from the core's sinking copy, 20 um2 of NMOS against a
20 um2 diode. Those copies are common to their rows and do not cancel. The
same seeds then read as listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (30 samples)
     - Copy for each reference
     - Sinks fed from the sources
   * - Branch sigma (%)
     - 1.40 to 1.75
     - 0.56 to 0.84
   * - Common part (%)
     - 1.53
     - 0.46
   * - Per-output part, sinks and sources (%)
     - 0.51 and 0.44
     - 0.52 and 0.44

The per-output parts did not move, and the common part fell by a factor of
3.3. Growing the core's copies and diodes instead would have taken about
seven times their area for the same common part, by a hand estimate that
scales each copy's error with one over the square root of its area.

7 Simulation note
-----------------

In the first ``make mc500`` run, with a maximum time step of 5 us in the dc
bench, sample 438 ended in the false state of the core's resistor chain
(tree notes, section 10) with 285 uA in every branch, and the bench's guard
voided it. The state came at 6.72 us, at the release of the fast-settle
hold, after a 0.4 us step, with ``trtol=1``. With a maximum step of 1 us
the same sample settles at 10.3 uA, and the dc bench now runs with that
step. The run of section 3 is the one with the 1 us step.
