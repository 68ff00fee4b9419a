.. ---------------------------------------------------------------------------
.. primitives.rst  datasheet of the lombias layout primitive library
.. ---------------------------------------------------------------------------

lombias primitive library
=========================

1 Design
--------

The library is a set of Tcl procedures in namespace ``lombias`` that run in
Magic with the sky130A technology. Each primitive paints one Magic cell from
named options and writes the matching SPICE subcircuit beside it from the same
options, never from the layout, so that LVS compares two independent
descriptions. Only ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``
are used.

The common-centroid pair is two matched devices A and B. The multi-output
mirror is a diode-connected input and up to 64 outputs about one centroid. The
wide-swing cascode mirror adds a cascode gate to every finger and a cascode
bias device of its own. A tile repeats any of them. Every primitive draws its
own guard ring, the body terminal of its subcircuit.

2 Using the library
-------------------

2.1 Drawing cells in a session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic is started with the kit's start-up file and ``PDK_ROOT`` exported. A
session sources the loader ``lib/lombias.tcl``, names the folder for layouts
and calls the generators, here from the project's root.

.. code-block:: tcl

   source lib/lombias.tcl
   set lombias::output [file normalize layout]
   lombias::pair -name my_pair -type nfet -w 1 -l 0.5 -fingers 2 -pattern ABBA
   lombias::mirror -name my_mirror -type nfet -w 1 -l 0.5 -fingers 2 -ratio 2 -outputs 2
   lombias::cascode -name my_cascode -type pfet -w 1 -l 1 -lc 0.5 -fingers 4 -outputs 2
   lombias::tile -name my_tiles -cell my_pair -columns 2
   quit -noprompt

Saved as ``session.tcl``, the script runs in batch with
``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc session.tcl``.

Each call returns the cell name and writes ``NAME.mag`` and ``NAME.spice``
into ``lombias::output``, by default ``build/layout`` under the folder current
at ``source``, which the generator makes and puts on Magic's search path. A
cell may be drawn again under its name.

2.2 Building a list of cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A list file sets ``cells`` to generator calls without the ``lombias::``
prefix, as ``cells/primitives.tcl`` does, and ``lib/build.tcl`` draws every
entry in order. After each cell it writes ``NAME.gds``, the cell and its
subcells as Magic writes them, which is the view that the library hands over
and that sign-off reads. Magic passes a script no arguments, so the list comes
from ``LOMBIAS_CELLS`` and the output folder from ``LOMBIAS_OUTPUT``, by
default ``cells/primitives.tcl`` and ``build/layout``, as ``make layout`` uses
them. The script prints ``built NAME`` for each cell, or ``build: NAME:`` with
the message for an entry that fails or whose GDS is not written, goes on with
the rest, and exits with status 1 if any entry failed.

3 Options
---------

The table gives each option's default for each generator, as the
``*_defaults`` procedures of ``lib`` set them, and the values that the
checks allow. An empty entry is an option that the generator does not take.
Widths and lengths must also fall in a bin of the kit's continuous models,
which span 0.42 to 1010 um of width and 0.15 to 20.2 um of length for both
polarities.

==============  ======  ======  =======  =====  ======================================================
Option          pair    mirror  cascode  tile   Allowed
==============  ======  ======  =======  =====  ======================================================
``-name``       pair    mirror  cascode  tiles  A letter, then letters, digits and underscores
``-type``       nfet    nfet    nfet            ``nfet`` or ``pfet``
``-w``          1       1       1               Finger width in um, on the 5 nm grid
``-l``          0.5     0.5     1               Gate length in um, on the 5 nm grid
``-lc``                         0.5             Cascode gate length in um, on the 5 nm grid
``-fingers``    2       4       4               1 to 200, as each primitive's section adds
``-dummies``    1       1       1               Dummy fingers at each row end, 1 to 8
``-pattern``    ABBA                            One or two rows of A and B of equal length
``-ratio``      1       1                       1 to 16
``-outputs``            2       2               1 to 64, within the ring's reach
``-reference``                  1               ``1`` with the reference side, ``0`` outputs alone
``-cell``                                none   A primitive drawn earlier in the session
``-columns``                             2      1 to 16
``-rows``                                1      1 to 16
==============  ======  ======  =======  =====  ======================================================

A generator checks every option before it draws. A refused call writes no
file and stops with one line that names the primitive, the option and what is
allowed, under the Tcl error code ``LOMBIAS`` and the option.
``lombias::pair -fingers 3``, for example, stops with ``pair -fingers: 3
fingers do not divide among 2 A units; allowed a multiple of 2`` under
``LOMBIAS -fingers``.

3.1 Guard ring and reach
~~~~~~~~~~~~~~~~~~~~~~~~

The ring is a continuous tap contacted to metal 1 all round, p+ in the
substrate for nfet and n+ in the n-well for pfet, and the cell edge is its
outer edge. It is the primitive's only tap, so the check refuses a call whose
diffusion would lie beyond its latch-up reach. Magic grows the tap contact
under LU.2 and LU.3 by 14.915 um, in steps that stay short of the rule's
15 um, and every point of diffusion must lie nearer than that to the ring's
tap contact along x or y. In a long row, calls at commit ``8f7be7f`` accept
fingers up to 27.845 um wide in one row and 13.92 um in two.

3.2 Routing and ports
~~~~~~~~~~~~~~~~~~~~~

Each drain and source net has a metal-2 track along each row, joined through
a via to every contact column of the net. The tracks lie over the diffusion
where all of a row's tracks fit at least 0.32 um high, the source tracks
sharing the height that the others leave, because the drop along a long
source track moves a mirror's ratio. Otherwise, as with 1 um fingers, they lie
in channels beyond the gate bands. The gates of one net join a poly strap in a
band beside the row, and a metal-1 vertical in the margin joins a strap to a
track, or the tracks of several rows.

Every port but ``body`` is a metal-2 label where its net crosses the ring at
the left or right edge, and ``body`` one on a via to the ring at the top
centre. No two ports share a height on opposite edges, so cells side by side
never join two nets at their common edge.

4 Common-centroid pair
----------------------

The pattern places the units of A and B in one or two rows, such as ``ABBA``
or ``ABBA/BAAB``. It holds ``-ratio`` times as many B letters as A letters,
and the two devices share one centroid in x and in y. Each letter holds
``-fingers`` divided by the number of A letters, a whole number. A 1:4 pair is
written, for example, as ``BBABBBBABB`` with ``-ratio 4``. The ports are
those below, in this order.

=====================================  =====  ===============
Port                                   Edge   Description
=====================================  =====  ===============
``drain_a``, ``gate_a``, ``source_a``  left   Device A
``drain_b``, ``gate_b``, ``source_b``  right  Device B
``body``                               top    The guard ring
=====================================  =====  ===============

The sources have separate ports, because the core of lombias puts its unit
device's source on ``vss`` and its wide device's on the trimmed resistor.

Each letter becomes diffusion islands of one or two fingers. A two-finger
island has a source column at each end and a shared drain in the middle, so
every finger owns one source column and sees the same contact resistance. No
diffusion is shared between A and B. The dummies of each row end stand on an
island of their own, one diffusion spacing (difftap.3, 0.27 um) from the row,
with all their terminals on the source of the device beside them. Over the
diffusion the tracks lie B's source, B's drain, A's drain and A's source from
the bottom. A's gates join a strap above each row and B's one below it. A
two-row pattern such as ``ABBA/BAAB`` maps the cell onto itself when it is
turned by 180 degrees and A and B are exchanged.

5 Multi-output mirror
---------------------

The input has ``-fingers`` fingers, an even number, and is diode-connected
inside the cell. Each output has ``-ratio`` times as many, a multiple of 4.
The ports are those below, in this order.

============================  =====  ===========================================================
Port                          Edge   Description
============================  =====  ===========================================================
``input``                     left   Drain and gate of the input, and the gates of every output
``output_1`` to ``output_n``  right  Drain of each output
``source``                    left   Sources of every device and the dummies
``body``                      top    The guard ring
============================  =====  ===========================================================

The mirror is one row of two-finger units about their drain columns, with
neighbouring units sharing their source columns. The input's units stand in
the middle and the outputs' units outward from them in rounds of 1 to n that
turn direction each time, the left half the mirror image of the right, so
every output has the input's centroid. All gates join one strap below the
row, which meets the input's track in the left margin as the diode
connection.

6 Wide-swing cascode mirror
---------------------------

6.1 Options and ports
~~~~~~~~~~~~~~~~~~~~~

Each finger is a mirror gate of length ``-l`` and a cascode gate of length
``-lc`` in series on one diffusion, so the cascode has the mirror device's
width and finger count. The reference and every output have ``-fingers``
fingers, a multiple of 4. With ``-reference 0`` the cell holds outputs alone
on gate lines from another cell, as the block's rows of sinks and sources
take them. The ports are those below, in this order.

============================  =====  ============================================================================
Port                          Edge   Description
============================  =====  ============================================================================
``gate``                      left   Mirror gate line, and with the reference side the reference cascode's drain
``cascode``                   right  Cascode gate line, and with the reference side the bias device's drain
``output_1`` to ``output_n``  right  Drain of each output's cascode
``source``                    left   Sources of every mirror device, the bias device and the dummies
``body``                      top    The guard ring
============================  =====  ============================================================================

The subcircuit also names the node between the two gates of every finger, as
the table gives. The generator labels each contacted node on the local
interconnect of its column, and Magic moves the label to the diffusion contact
beneath, as the ``Moving label`` lines of ``make layout`` report. The saved
cell holds it on ``ndiffc`` in an nfet cell and ``pdiffc`` in a pfet cell, and
a bench probes it on the extracted netlist as ``v(xNAME.middle_K_J)``.

==================  =====================================  ========================
Node                Between the gates of                   Layout label
==================  =====================================  ========================
``middle_0_J``      reference finger J, 1 to ``-fingers``  ``ndiffc`` or ``pdiffc``
``middle_K_J``      finger J of output K                   ``ndiffc`` or ``pdiffc``
``middle_bias_J``   bias finger J, 1 or 2                  ``ndiffc`` or ``pdiffc``
``middle_dummy_J``  dummy J, 1 to twice ``-dummies``       none
==================  =====================================  ========================

A dummy's two gates are joined by uncontacted diffusion, so its node has no
label and the extraction names it. Reference and bias nodes need
``-reference 1``.

6.2 Design
~~~~~~~~~~

The reference side is the wide-swing arrangement of Current-mode tunable
ladder filters using multi-output current controlled conveyors, section 4.2.
The input current flows into the reference cascode's drain, which is also the
mirror gate line, and the bias current into the diode-connected bias device,
which sets the cascode gate line. Each cascode, matched to the reference
cascode at equal current, holds its mirror device's drain at the reference's
whatever the output voltage.

The bias device is two fingers whose four gates take the cascode line. Each
has a cascode gate of length ``-lc`` and a bias gate of length 60 ``-lc`` /
``-fingers`` less ``-lc``, rounded up to the 5 nm grid and never shorter than
``-l``. The bias device then has 1/30 of the reference cascode's W/L, or less
where ``-l`` bounds it. A cell is used with equal bias and input currents, and
the mirror's drain-source voltage is then n UT ln 30 in weak inversion, about
90 mV times the slope factor n, and more in moderate inversion. Where no model
bin holds ``-w`` at the bias length, the call is refused on ``-fingers`` with
the length it needed, as for four fingers with ``-lc`` 1.45 um, which would
need 20.3 um.

The cell is one row of units of two stacked fingers about a drain column,
each finger running source, mirror gate, middle node, cascode gate and drain.
The reference's units stand on both sides of the bias unit in the middle and
the outputs' units outward in rounds that turn direction, so every output has
the reference's centroid. Mirror gates join a strap below the row and cascode
gates one above it.

7 Tiling
--------

``tile -name NAME -cell CELL -columns C -rows R`` places C by R tiles of a
primitive drawn earlier in the same session. Each tile's ports become
``NET_K`` in the top cell, K counted along rows from the lower left, and
``body`` is one port. The subcircuit holds one instance of CELL's subcircuit
for each tile.

The tile draws CELL's planned layout again without its ring and body pin, as
its own copy ``NAME_inner``, places the copy at every position, stepping by
CELL's size less one ring width, and paints one ring around all positions.
Neighbours share a ring edge, and every tile keeps the reach of CELL drawn
alone. On the build of the run in section 9.1, Magic's ``drc check`` and
``drc count total`` in style ``drc(full)`` count no error on any of the eight
unflattened tiles of the list. A copy loaded alone has no tap and shows only
LU.2 or LU.3, and nwell.4 for pfet.

Only a primitive's own ring steps the tiles, so a tile cannot be tiled. A tile
named as ``-cell`` is refused under ``LOMBIAS -cell``, with that reason and
the primitive it tiles as the allowed ``-cell``. A tile whose copy would take
the name of a cell of the session is refused, and so is a new cell under the
name of a tile's copy while the tile exists.

8 Signed-off variants
---------------------

The signed-off cells are the 42 calls of ``cells/primitives.tcl``, listed with
their calls in section 10. The benches hold each measured cell at the design
current that the table gives for its size.

=======================  =====  ======  =====
Design current           Small  Medium  Large
=======================  =====  ======  =====
Pair, each side          2 uA   10 uA   20 uA
Mirror, input            2 uA   10 uA   20 uA
Cascode, input and bias  2 uA   10 uA   20 uA
=======================  =====  ======  =====

The medium pairs are those that the core takes, the 1:4 NMOS beta-multiplier
pair, whose unit side A runs at 2.5 uA beside B's 10 uA, and the W/L 40 PMOS
pair. The medium cascode mirrors have the size of the block's branches. The
block takes ``cascode_nfet_reference`` and ``cascode_pfet_reference``, that
size with one output each, as its NMOS and PMOS reference branches, and both
run at the medium current. The PMOS reference's output feeds the NMOS
reference, and the NMOS reference's output is tied off. The block's sinks and
sources are the rows ``cascode_nfet_row`` and ``cascode_pfet_row``.

A mirror output carries ``-ratio`` times its input current and a cascode
output its input current. The fan-out 2 and 8 mirrors run at 10 uA, as the
medium mirror does, and the sizing study of the multi-output PMOS mirror
compares the three. ``pair_nfet_tiled`` and ``mirror_nfet_tiled`` each tile at
the small cell's current. ``cascode_pfet_row``, four copies of the source size
without its reference side, runs from the gate lines of
``cascode_pfet_medium``, and ``cascode_nfet_row``, four copies of the sink
size, from those of ``cascode_nfet_reference``. No bench measures the two
output cells outside their rows, the other tiles and the range cells, which
hold the short, wide, two-row, many-dummy and odd-length corners of the
options.

9 Results
---------

9.1 The run
~~~~~~~~~~~

The figures of sections 9.2 to 9.4 and 10 come from a run on the tree at
``0525008`` with the four cells of the reference branches and the sink row
added to the cell list, its sign-off configuration and the cascode bench.
There ``make layout`` built the cells and
``nice -n 5 taskset -c 4,5 signoff run signoff/primitives.toml`` judged them
with signoff 1.6c in 169 s, ending in ``SIGNOFF PASS``. DRC (KLayout and
Magic's full rules), LVS and extraction with wire resistance passed for all 42
cells, the four specification rows held at all seven corners, and the
``dummy_spacing`` fault failed DRC as it must. ngspice ran one thread with
seed 1 at each corner. Every tabled figure of a cell that the earlier run at
``8f7be7f`` measured is as that run gave it.

``make tables`` prints the tables of sections 9.2 to 9.4 with
``study/primitives/tables.tcl`` from the run's ``build/signoff/primitives``,
each value from a corner's bench log in the order printed, and stops on a
missing file or an unreadable line. A cell's
TT column is its worst output at TT, its worst column the worst over every
output and the seven corners, and a tile's row the worst over its tiles.

9.2 Pair offset
~~~~~~~~~~~~~~~

The bench diode-connects both sides of each pair and prints the difference of
their gate voltages. The table gives each pair's offset against the limit of
200 uV.

.. tables.tcl pair_offset

====================  =======  ==========  ===========
Cell                  TT (uV)  Worst (uV)  Corner
====================  =======  ==========  ===========
``pair_nfet_small``   0.978    1.07        ``ff_hot``
``pair_nfet_medium``  47.8     47.8        ``ff_hot``
``pair_nfet_large``   13.3     13.3        ``fs_cold``
``pair_pfet_small``   1.60     2.03        ``ff_hot``
``pair_pfet_medium``  2.93     2.95        ``ff_hot``
``pair_pfet_large``   0.005    0.005       ``ff_cold``
``pair_nfet_tiled``   0.978    1.07        ``ff_hot``
====================  =======  ==========  ===========

The two-row ``pair_pfet_large`` is symmetric under a half turn with A and B
exchanged, and its offset is at the bench's numerical floor. The one-row pairs
are symmetric about their middle only, since A's tracks lie above B's. The
1:4 pair's offset is the drop of its wide side's 10 uA in source wiring that
both sides have in equal measure.

9.3 Mirror ratio
~~~~~~~~~~~~~~~~

The bench holds every output at the input's drain voltage with a unity
follower. The table gives each mirror's output current error against
``-ratio`` times its input current, against the limit of 1%.

.. tables.tcl mirror_ratio

=======================  ======  =========  ===========
Cell                     TT (%)  Worst (%)  Corner
=======================  ======  =========  ===========
``mirror_nfet_small``    0.085   0.091      ``ff_cold``
``mirror_nfet_medium``   0.176   0.188      ``ff_cold``
``mirror_nfet_large``    0.024   0.026      ``ff_cold``
``mirror_pfet_small``    0.164   0.177      ``ff_cold``
``mirror_pfet_medium``   0.197   0.211      ``ff_cold``
``mirror_pfet_large``    0.032   0.034      ``ff_cold``
``mirror_pfet_fanout2``  0.214   0.229      ``ff_cold``
``mirror_pfet_fanout8``  0.235   0.252      ``ff_cold``
``mirror_nfet_tiled``    0.085   0.091      ``ff_cold``
=======================  ======  =========  ===========

9.4 Cascode mirror
~~~~~~~~~~~~~~~~~~

The bench ramps each output's headroom from its rail from 0.22 V to 1.4 V and
reads the currents at 10 mV steps. The table gives the outputs' ratio error at
vdd / 2, against the limit of 1%, and their compliance, the spread of each
current over 0.4 to 1.4 V as a share of the design current, against the limit
of 2%. Each row is judged against the input of the cell that feeds it,
``cascode_pfet_medium`` for the sources and ``cascode_nfet_reference`` for the
sinks, so its error includes the matching between two cells.

.. tables.tcl cascode

==========================  =============  ================  ===========  =====================  ===========
Cell                        Ratio, TT (%)  Ratio, worst (%)  Corner       Compliance, worst (%)  Corner
==========================  =============  ================  ===========  =====================  ===========
``cascode_nfet_small``      0.192          0.245             ``ff_cold``  0.424                  ``ff_cold``
``cascode_nfet_medium``     0.467          0.545             ``ff_cold``  0.382                  ``ff_cold``
``cascode_nfet_large``      0.241          0.273             ``ff_cold``  0.140                  ``ff_cold``
``cascode_pfet_small``      0.167          0.184             ``ff_cold``  0.484                  ``ss_hot``
``cascode_pfet_medium``     0.069          0.077             ``ff_cold``  0.063                  ``sf_cold``
``cascode_pfet_large``      0.079          0.087             ``ff_cold``  0.059                  ``ff_hot``
``cascode_nfet_reference``  0.132          0.185             ``ff_cold``  0.380                  ``ff_cold``
``cascode_pfet_reference``  0.034          0.040             ``ff_cold``  0.063                  ``sf_cold``
``cascode_pfet_row``        0.281          0.306             ``ff_cold``  0.063                  ``sf_cold``
``cascode_nfet_row``        0.231          0.291             ``ff_cold``  0.380                  ``ff_cold``
==========================  =============  ================  ===========  =====================  ===========

The bench also prints the reference's mirror drain-source voltage, first
finger, at both ends of the range. The table gives each cell's bias gate and
W/L ratio, read from its subcircuit, and that voltage.

.. tables.tcl cascode_bias

==========================  ==============  =========  ======================  ===============================
Cell                        Bias gate (um)  W/L ratio  Reference VDS, TT (mV)  Reference VDS, all corners (mV)
==========================  ==============  =========  ======================  ===============================
``cascode_nfet_small``      7.000           30.0       173                     159 to 202
``cascode_nfet_medium``     2.500           36.0       140                     130 to 160
``cascode_nfet_large``      4.000           72.0       220                     204 to 253
``cascode_pfet_small``      7.000           30.0       393                     362 to 435
``cascode_pfet_medium``     2.400           30.0       227                     208 to 256
``cascode_pfet_large``      3.000           48.0       309                     288 to 345
``cascode_nfet_reference``  2.500           36.0       139                     129 to 160
``cascode_pfet_reference``  2.400           30.0       227                     208 to 256
==========================  ==============  =========  ======================  ===============================

The bench prints each output's mirror drain-source voltage less the
reference's, first finger, at 0.4 V and 1.4 V of headroom. The table gives the
spread over the outputs at TT and over every corner at both ends. The rows are
not in it, because the flat extraction of a tile names no middle node of its
copies. The small
pfet size's reference sits 362 to 435 mV from its rail, close to or beyond
the 0.4 V where the range starts, so its outputs' mirror drains fall below
the reference's at that end, and its current still changes by at most 0.484%.

.. tables.tcl cascode_drain

==========================  =================  =================  ================
Cell                        At 0.4 V, TT (mV)  At 1.4 V, TT (mV)  All corners (mV)
==========================  =================  =================  ================
``cascode_nfet_small``      -2.52 to -2.49     5.44 to 5.48       -2.84 to 6.47
``cascode_nfet_medium``     -2.28 to -2.15     4.79 to 4.92       -2.58 to 6.23
``cascode_nfet_large``      -2.64 to -2.62     5.08 to 5.10       -2.94 to 6.42
``cascode_pfet_small``      -40.7 to -40.6     1.78 to 1.87       -73.8 to 3.16
``cascode_pfet_medium``     -4.70 to -4.66     1.54 to 1.59       -4.97 to 2.42
``cascode_pfet_large``      -7.22 to -7.19     1.53 to 1.56       -13.3 to 2.44
``cascode_nfet_reference``  -1.68 to -1.68     5.39 to 5.39       -1.98 to 6.70
``cascode_pfet_reference``  -4.61 to -4.61     1.63 to 1.63       -4.88 to 2.46
==========================  =================  =================  ================

9.5 Pair offset sigma
~~~~~~~~~~~~~~~~~~~~~

``make sigma`` runs the pair bench at TT with mismatch on for seeds 1 to 30
(``signoff sim signoff/primitives.toml pair --samples 30``), and
``study/primitives/sigma.tcl`` gives each offset's RMS over the samples, which
stands for the sigma where the systematic offset is small beside it. Thirty
samples place it within about 0.75 to 1.25 times the true sigma in 95% of
runs. At ``8f7be7f``, ``nice -n 5 taskset -c 2-7 make sigma`` took 16 s and
printed the figures of the table.

=========================  ======================  ===============  ============
Cell                       Gate area a side (um2)  RMS offset (uV)  Largest (uV)
=========================  ======================  ===============  ============
``pair_nfet_small``        1                       9091             21320
``pair_nfet_medium``       20 A, 80 B              1048             2264
``pair_nfet_large``        64                      678              1696
``pair_pfet_small``        1                       7977             22655
``pair_pfet_medium``       40                      1611             3710
``pair_pfet_large``        160                     632              1640
``pair_nfet_tiled`` 1      1                       8445             19572
``pair_nfet_tiled`` 2      1                       6307             13941
=========================  ======================  ===============  ============

The kit's pfet threshold mismatch parameter ``sw_mm_vth0`` is 5.856 mV um,
so two devices of 160 um2 differ by 5.856 x sqrt(2/160) = 0.655 mV at one
sigma, against the 0.632 mV of ``pair_pfet_large``.

9.6 Wire resistance case
~~~~~~~~~~~~~~~~~~~~~~~~

The offset row sees layout because sign-off extracts wire resistance
(``parasitics = "rc"``). ``r9.test`` draws ``pair_nfet_small`` with A's source
columns tapped to metal only at their top end and requires its offset at TT to
exceed twice the symmetric cell's. In ``make unit`` at ``8f7be7f`` it printed
14.736 uV against 0.978 uV.

10 Gate-area density
--------------------

The density is a cell's gate area, every device but the dummies, over its
``area_um2`` in the run. For example, ``pair_pfet_large`` has 32 fingers of
5 um by 2 um, 320 um2, in 746.5 um2, which is 42.9%.

The library's bar is 40% for every cell of 16 fingers or more whose fingers
are all at least 4 um wide. ``make density-check``, part of ``make test``,
runs ``checks/density.tcl``, which fails when such a cell falls below the bar
unless ``cells/density_misses.txt`` lists it with its reason. It lists
``pair_nfet_large`` at 39.1% and ``pair_pfet_medium``, the W/L 40 core pair
at 1 um length, at 33.5%, one-row pairs in which every finger owns a source
column. The table gives every signed-off cell with its call. ``make density``
prints it with ``checks/density.tcl`` from the run's report.

.. density.tcl density

============================  =================================================================================  ==========  ===========
Cell                          Call                                                                               Area (um2)  Density (%)
============================  =================================================================================  ==========  ===========
``pair_nfet_small``           ``pair -type nfet -w 1 -l 0.5 -fingers 2 -pattern ABBA``                           66.5        3.0
``pair_nfet_medium``          ``pair -type nfet -w 2.5 -l 2 -fingers 4 -ratio 4 -pattern BBABBBBABB``            309.5       32.3
``pair_nfet_large``           ``pair -type nfet -w 4 -l 2 -fingers 8 -pattern ABBA``                             327.2       39.1
``pair_pfet_small``           ``pair -type pfet -w 1 -l 0.5 -fingers 2 -pattern ABBA``                           68.3        2.9
``pair_pfet_medium``          ``pair -type pfet -w 5 -l 1 -fingers 8 -pattern ABBA``                             238.8       33.5
``pair_pfet_large``           ``pair -type pfet -w 5 -l 2 -fingers 16 -pattern ABBA/BAAB``                       746.5       42.9
``pair_nfet_tiled``           ``tile -cell pair_nfet_small -columns 2``                                          128.1       3.1
``pair_nfet_stacked``         ``tile -cell pair_nfet_small -columns 1 -rows 2``                                  127.2       3.1
``pair_pfet_tiled``           ``tile -cell pair_pfet_small -columns 3 -rows 3``                                  540.6       3.3
``pair_nfet_range_short``     ``pair -type nfet -w 1 -l 0.18 -fingers 2 -dummies 2 -pattern ABBA``               59.0        1.2
``pair_pfet_range_short``     ``pair -type pfet -w 1 -l 0.15 -fingers 2 -dummies 2 -pattern ABBA``               58.9        1.0
``pair_nfet_range_wide``      ``pair -type nfet -w 7.5 -l 0.18 -fingers 2 -dummies 2 -pattern ABBA``             81.2        6.6
``pair_pfet_range_rows``      ``pair -type pfet -w 7.5 -l 0.15 -fingers 2 -dummies 3 -pattern AB/BA``            201.7       2.2
``pair_pfet_range_tiled``     ``tile -cell pair_pfet_range_rows -columns 2``                                     388.3       2.3
``pair_nfet_range_odd``       ``pair -type nfet -w 1 -l 0.175 -fingers 2 -pattern ABBA``                         51.9        1.3
``pair_pfet_range_odd``       ``pair -type pfet -w 1 -l 0.165 -fingers 2 -pattern ABBA``                         53.0        1.2
``mirror_nfet_small``         ``mirror -type nfet -w 1 -l 0.5 -fingers 2 -ratio 2 -outputs 2``                   94.7        5.3
``mirror_nfet_medium``        ``mirror -type nfet -w 4 -l 2 -fingers 4 -outputs 4``                              356.2       44.9
``mirror_nfet_large``         ``mirror -type nfet -w 8 -l 2 -fingers 8 -outputs 2``                              668.1       57.5
``mirror_pfet_small``         ``mirror -type pfet -w 1 -l 0.5 -fingers 2 -ratio 2 -outputs 2``                   96.9        5.2
``mirror_pfet_medium``        ``mirror -type pfet -w 5 -l 1 -fingers 4 -outputs 4``                              246.5       40.6
``mirror_pfet_large``         ``mirror -type pfet -w 8 -l 2 -fingers 8 -outputs 2``                              676.2       56.8
``mirror_pfet_fanout2``       ``mirror -type pfet -w 5 -l 1 -fingers 4 -outputs 2``                              167.3       35.9
``mirror_pfet_fanout8``       ``mirror -type pfet -w 5 -l 1 -fingers 4 -outputs 8``                              404.9       44.5
``mirror_nfet_tiled``         ``tile -cell mirror_nfet_small -columns 2 -rows 2``                                352.4       5.7
``mirror_nfet_range_odd``     ``mirror -type nfet -w 1 -l 0.435 -fingers 2 -ratio 2 -outputs 1``                 59.5        4.4
``mirror_pfet_range_odd``     ``mirror -type pfet -w 1 -l 0.165 -fingers 4 -outputs 3 -dummies 2``               105.1       2.5
``cascode_nfet_small``        ``cascode -type nfet -w 1 -l 1 -lc 0.5 -fingers 4 -outputs 2``                     411.6       8.0
``cascode_nfet_medium``       ``cascode -type nfet -w 5 -l 2.5 -lc 0.5 -fingers 12 -outputs 4``                  1810.5      51.4
``cascode_nfet_large``        ``cascode -type nfet -w 5 -l 4 -lc 0.5 -fingers 16 -outputs 2``                    2086.1      53.9
``cascode_pfet_small``        ``cascode -type pfet -w 1 -l 1 -lc 0.5 -fingers 4 -outputs 2``                     417.9       7.9
``cascode_pfet_medium``       ``cascode -type pfet -w 10 -l 2.4 -lc 0.6 -fingers 12 -outputs 4``                 2996.5      62.1
``cascode_pfet_large``        ``cascode -type pfet -w 10 -l 3 -lc 0.6 -fingers 16 -outputs 2``                   2847.7      63.2
``cascode_pfet_output``       ``cascode -type pfet -w 10 -l 2.4 -lc 0.6 -fingers 12 -outputs 1 -reference 0``    683.3       52.7
``cascode_nfet_reference``    ``cascode -type nfet -w 5 -l 2.5 -lc 0.5 -fingers 12 -outputs 1``                  809.6       48.2
``cascode_pfet_reference``    ``cascode -type pfet -w 10 -l 2.4 -lc 0.6 -fingers 12 -outputs 1``                 1340.7      58.2
``cascode_nfet_output``       ``cascode -type nfet -w 5 -l 2.5 -lc 0.5 -fingers 12 -outputs 1 -reference 0``     412.2       43.7
``cascode_nfet_tiled``        ``tile -cell cascode_nfet_small -columns 3 -rows 3``                               3478.9      8.5
``cascode_pfet_row``          ``tile -cell cascode_pfet_output -columns 4``                                      2703.5      53.3
``cascode_nfet_row``          ``tile -cell cascode_nfet_output -columns 4``                                      1633.4      44.1
``cascode_nfet_range_short``  ``cascode -type nfet -w 1 -l 0.15 -lc 0.15 -fingers 4 -outputs 3 -dummies 2``      248.7       3.7
``cascode_pfet_range_odd``    ``cascode -type pfet -w 1 -l 0.165 -lc 0.175 -fingers 4 -outputs 1 -reference 0``  33.1        4.1
============================  =================================================================================  ==========  ===========

11 Layout check
---------------

11.1 What it checks
~~~~~~~~~~~~~~~~~~~

``checks/layout.tcl`` checks in Magic that every primitive instance of a
layout lies inside a closed guard ring of the right tap, and that the sides of
each primitive share one gate-area centroid. It reads the layout and its
extraction, never the generator's options, so it serves the block as well as
the library. ``make layout-check`` runs it on every cell of
``cells/primitives.tcl`` as part of ``make test``, and a run on other files
names them in ``LAYOUT_CHECK_FILES`` and a work folder in
``LAYOUT_CHECK_WORK``. A line that Magic does not write, or a file cut before
its end marker, fails. A cell is a primitive instance when its ports name one,
as the table gives, and each device takes its side from its diffusion's port.

==============  =========================================  ===========================================
Primitive       Ports that name it                         Sides
==============  =========================================  ===========================================
Pair            ``drain_a`` and ``drain_b``                ``a`` and ``b``
Mirror          ``input`` and an ``output_K``              ``input`` and each ``output_K``
Cascode mirror  ``gate``, ``cascode`` and an ``output_K``  ``input`` on ``gate``, ``bias``, outputs
==============  =========================================  ===========================================

A device whose gate lies on a source port or ``body`` is a dummy and is left
out. Devices that share a diffusion net that is no port, such as the two gates
of a cascode finger, share one side. Each side's centroid is the area-weighted
centre of its gate rectangles. Side ``b`` is held to ``a``, and each output
and the bias unit to ``input``, or to ``output_1`` without a reference side,
within 5 nm in x and in y. For the ring, the check takes the tap within 1 um
of the instance's outline, p+ outside the n-well for nfet and n+ inside it
for pfet, and the ring is closed when free space from its edge reaches no
gate of the instance.

11.2 What it reports
~~~~~~~~~~~~~~~~~~~~

Each failure is one line that starts with ``FAIL`` and names the cell, the
instance and the ring or side with its numbers, and each file then gets a
``pass`` or ``fail`` line. The command exits non-zero on any failure. The lines
below are those of three test layouts that ``make unit`` checks.

.. code-block:: text

   FAIL ring_gap: ring of p+ tap in the substrate is open on the bottom edge at x 3.000 to 3.300 um
   FAIL ring_wrong_tap: ring around the nfet devices has no p+ tap in the substrate, only n+ tap
   FAIL pair_aabb: centroid of b is offset from a by dx 2800.00 nm and dy 0.00 nm, past 5 nm; a at (2.35000, 0.50000) um, b at (5.15000, 0.50000) um

The check does not look at the ring's contacts, metal or latch-up reach,
which DRC checks, nor at devices outside primitives, the sizes of the sides,
the match of their routes or the place of the dummies.

11.3 Result on the primitives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``nice -n 5 taskset -c 4,5 make layout-check`` on the cells of the run in
section 9.1 passed all 42 cells, 70 primitive instances with the tiles'
copies, in 2.2 s of wall time. Every compared side lies on its reference
centroid to the printed 0.01 nm. The two output cells,
``cascode_pfet_range_odd`` and the four copies in each of the two rows have no
side to compare, because each is one output without its reference side.
