.. ---------------------------------------------------------------------------
.. primitives.rst  guide to the lombias layout primitive library
.. ---------------------------------------------------------------------------

lombias primitive library
=========================

1 Overview
----------

The library is a set of Tcl procedures in namespace ``lombias`` that run in
Magic with the sky130A technology. Each primitive draws one Magic cell from
named options and writes the matching SPICE subcircuit beside it. The
subcircuit comes from the options, never from the layout, so that LVS
compares two independent descriptions. Devices are painted by the library's
own code from diffusion, poly, contacts, local interconnect and metal, and
only ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` are used.

The rule values come from one table. Widths and spacings that Magic exposes
are read from the loaded technology, and the rest are stated once with the
rule's name. The device width and length are checked against the bins of the
kit's continuous models, which run from 0.42 um to 1010 um in width and from
0.15 um to 20.2 um in length for both polarities.

This release of the guide covers the common-centroid pair, the
multi-output mirror and the tiling of both. The wide-swing cascode mirror is
not built yet, and its rows stay open in the pending list.

2 Using the library
-------------------

2.1 Drawing cells in a session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The library runs in Magic with the sky130A technology, so Magic is started
with the kit's start-up file and ``PDK_ROOT`` exported. A session sources the
loader from the project's ``lib`` folder, names the folder for layouts and
calls the generators. The commands below were run from an empty folder with
an empty ``HOME``, with the project at ``/work/main``.

.. code-block:: tcl

   source /work/main/lib/lombias.tcl
   set lombias::output [file normalize layout]
   lombias::pair -name my_pair -type nfet -w 1 -l 0.5 -fingers 2 -pattern ABBA
   lombias::mirror -name my_mirror -type nfet -w 1 -l 0.5 -fingers 2 -ratio 2 -outputs 2
   lombias::tile -name my_tiles -cell my_pair -columns 2
   quit -noprompt

Saved as ``session.tcl``, the script runs in batch as below, or piped to
Magic on its standard input.

.. code-block:: sh

   export PDK_ROOT=/opt/pdk
   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc session.tcl

Each call returns the cell name and writes ``NAME.mag`` and ``NAME.spice``
into ``lombias::output``, which is ``build/layout`` under the folder current
at ``source`` unless it is set. A generator makes the folder and puts it on
Magic's search path. A tile takes a cell drawn earlier in the same session,
because it reads the cell's pins from that drawing. A cell may be drawn again
under its name, except one that a tile of the session uses, which is refused
with its reason. The loader stops with one line when Magic has another
technology loaded.

Magic's interactive ``drc check`` flags every tile with "This layer can't
abut or partially overlap between subcells", because the rings of
neighbouring tiles lie on each other. The flattened tiles are clean, and the
sign-off DRC reads them flattened.

2.2 Building a list of cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A list file sets ``cells`` to generator calls without the ``lombias::``
prefix, as ``cells/primitives.tcl`` does, and ``lib/build.tcl`` draws every
entry in order. Magic passes a script no arguments, so the list comes from
``LOMBIAS_CELLS`` and the output folder from ``LOMBIAS_OUTPUT``. Their
defaults, ``cells/primitives.tcl`` and ``build/layout``, are taken from the
folder where Magic is started.

.. code-block:: sh

   LOMBIAS_CELLS=mycells.tcl LOMBIAS_OUTPUT=mylayout \
       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /work/main/lib/build.tcl

The script prints ``built NAME`` for each cell and ``build: NAME:`` with the
message for each entry that fails, goes on with the rest, and exits with
status 1 if any failed.

3 Common options
----------------

Every primitive takes the options below. A bad value stops the generator with
one line that names the option and the allowed range, and no file is written.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Option
     - Meaning
   * - ``-name``
     - Cell name and subcircuit name, a letter followed by letters, digits and underscores
   * - ``-type``
     - ``nfet`` or ``pfet``
   * - ``-w``, ``-l``
     - Finger width and length in um, on the 5 nm grid and inside a model bin
   * - ``-fingers``
     - Fingers of device A of a pair, or of the mirror's input, from 1 to 200
   * - ``-dummies``
     - Dummy fingers at each row end, from 1 to 8

Every primitive draws its own guard ring, which is the body terminal of its
subcircuit. A cell without a ring cannot pass DRC and LVS alone, so the
library draws none until a block needs one.

The ring is also the only tap of a primitive, so the check refuses a call
whose diffusion would lie beyond the ring's latch-up reach. Magic's rules
LU.2 and LU.3 grow the tap contact by 14.915 um, in steps that stay short of
the 15 um of the rule, and the check holds every point of diffusion nearer
than that to the ring's tap contact, along x or y. A single row of fingers
then reaches widths just under 24 um, two rows of a pair about 12 um, and a
mirror of 1 um fingers 26 outputs, because its buses deepen the channels.

4 Common-centroid pair
----------------------

4.1 Options
~~~~~~~~~~~

The pair adds two options to the common ones.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Option
     - Meaning
   * - ``-pattern``
     - One or two rows of the letters A and B, such as ``ABBA`` or ``ABBA/BAAB``, rows of equal length
   * - ``-ratio``
     - Units of B for each unit of A, from 1 to 16 (default 1)

The pattern must hold ``-ratio`` times as many B letters as A letters, and
the two devices must have the same centroid in x and in y. Each letter holds
``-fingers`` divided by the number of A letters, which must be a whole
number. A 1:4 pair is written, for example, as ``BBABBBBABB`` with
``-ratio 4``.

4.2 Ports
~~~~~~~~~

The subcircuit and the cell have the ports below, in this order. Each port is
labelled on metal 2 at the cell edge, A's ports on the top edge and B's on the
bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Description
   * - ``drain_a``, ``gate_a``, ``source_a``
     - Device A
   * - ``drain_b``, ``gate_b``, ``source_b``
     - Device B
   * - ``body``
     - The guard ring, p+ tap in the substrate for nfet, n+ tap in the n-well for pfet

The two sources have separate ports, because the core of lombias puts its
unit device's source on ``vss`` and its wide device's source on the trimmed
resistor. Where the sources are common, they are joined outside the cell.

4.3 Layout
~~~~~~~~~~

Each letter of the pattern becomes diffusion islands of one or two fingers.
A two-finger island has a source column at each end and a shared drain in the
middle, so every finger of either device owns one source column and sees the
same contact resistance. Magic's extraction gives each diffusion contact cut
185 ohm (n+) or 585 ohm (p+), so a finger that shared its source column with
a neighbour would see twice the drop of one that did not. No diffusion is
shared between the two devices.

The dummies at each row end stand on an island of their own, tied to the
source of the device beside them, with their gate, source and drain on that
net. Their island lies exactly one diffusion spacing (difftap.3, 0.27 um)
from the pair's island, so a shorter spacing is a DRC error. A dummy gate at
the poly spacing of 0.21 um from a pair gate would have to share uncontacted
diffusion with the pair's edge finger and leave that finger without a source,
so the diffusion spacing is the exact rule that the layout keeps. The
dummies of one row end share one poly strip in the gate band, which carries
their gate contacts. Strips of their own stood closer than poly.2 allows at
lengths under 0.2 um. A gate shorter than 0.27 um has its strip widened
about its middle, taken down to the 5 nm grid, because at a length that is an
odd multiple of 5 nm the middle falls between grid points, and a contact
centred there lost its cut or its poly enclosure (licon.8).

Device A's columns rise into a channel above each row and device B's fall
into a channel below it. Each channel holds a metal-2 drain bus and source
bus, and the gate fingers of that device join a poly strap in the channel.
Metal-1 verticals in the left margin carry A's gate, drain and source to the
top edge, and those in the right margin carry B's to the bottom edge. The
strap, bus and via count of A mirror those of B. In a two-row pattern such as
``ABBA/BAAB`` the whole cell maps onto itself when it is turned by 180
degrees and A and B are exchanged.

The guard ring is a continuous tap contacted to metal 1 all round, with the
cell edge at the ring's outer edge.

5 Multi-output mirror
---------------------

5.1 Options
~~~~~~~~~~~

The mirror adds two options to the common ones.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Option
     - Meaning
   * - ``-outputs``
     - Fan-out n, from 1 to 64, within the ring's reach of section 3 (default 2)
   * - ``-ratio``
     - Fingers of each output against the input's, from 1 to 16 (default 1)

The input device has ``-fingers`` fingers, which must be even, and each
output has ``-ratio`` times as many, which must be a multiple of 4. Fingers
come in units of two about one drain column, and each output places half of
its units on either side of the input.

5.2 Ports
~~~~~~~~~

The subcircuit and the cell have the ports below, in this order. The input
device is diode-connected inside the cell.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Description
   * - ``input``
     - Drain and gate of the input device, and the gates of every output
   * - ``output_1`` to ``output_n``
     - Drain of each output device
   * - ``source``
     - Sources of every device and the dummies
   * - ``body``
     - The guard ring

5.3 Layout
~~~~~~~~~~

The mirror is one row. The input's units stand in the middle, and the units
of the outputs stand outward from them in rounds of 1 to n, each round
turning direction, with the left half the mirror image of the right. Every
output therefore has the input's centroid. Neighbouring units share their
source columns, and dummies on islands of their own, one diffusion spacing
from the row, end it on both sides with their gates, sources and drains on
``source``.

All gates join one poly strap below the row, which reaches the input's
vertical, where the input's drain bus joins it as the diode connection. The
first outputs, up to half of all the nets rounded up, have their buses above
the row. The source, the input and the other outputs have theirs below it.
Nets below the row have their pins on the bottom edge and nets above it on
the top edge.
A fan-out of 8 thus has five buses on each side.

6 Tiling
--------

``tile -name NAME -cell CELL -columns C -rows R`` places C by R copies of a
cell drawn earlier in the session, each from 1 to 16. Tiles step by the cell
size less one ring width, so the rings of neighbours lie on each other and
the ring stays closed. Each tile's ports become ``NET_K`` in the top cell,
with K counted along rows from the lower left, and ``body`` is one port.

7 Signed-off variants
---------------------

The variants are listed in ``cells/primitives.tcl``. The medium pairs are the
ones the core takes, the 1:4 NMOS beta-multiplier pair and the W/L 40 PMOS
mirror pair. Each pair is held at the design current below, per side, both
sides diode-connected at equal current density.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 10 8 18 16

   * - Cell
     - Type
     - w (um)
     - l (um)
     - Fingers A
     - Ratio
     - Pattern
     - Design current
   * - ``pair_nfet_small``
     - nfet
     - 1
     - 0.5
     - 2
     - 1
     - ``ABBA``
     - 2 uA
   * - ``pair_nfet_medium``
     - nfet
     - 2.5
     - 2
     - 4
     - 4
     - ``BBABBBBABB``
     - 2.5 uA A, 10 uA B
   * - ``pair_nfet_large``
     - nfet
     - 4
     - 2
     - 8
     - 1
     - ``ABBA/BAAB``
     - 20 uA
   * - ``pair_pfet_small``
     - pfet
     - 1
     - 0.5
     - 2
     - 1
     - ``ABBA``
     - 2 uA
   * - ``pair_pfet_medium``
     - pfet
     - 5
     - 1
     - 8
     - 1
     - ``ABBA/BAAB``
     - 10 uA
   * - ``pair_pfet_large``
     - pfet
     - 5
     - 2
     - 16
     - 1
     - ``ABBA/BAAB``
     - 20 uA

The wide side of the 1:4 pair carries the core current of 10 uA and its unit
side a quarter of that, which is the current density of the wide device in
the core. At 40 uA on the wide side, a current it never carries in the core,
the 7.9 ohm that the source pin, its vias and its vertical add put the
offset near 400 uV.

Each mirror is held at the input current below, and each output carries
``-ratio`` times that. The PMOS mirror at its medium size is also drawn at
fan-outs 2 and 8, for the sizing study, and its medium cell is the fan-out 4
point.

.. list-table::
   :header-rows: 1
   :widths: 28 8 8 8 10 8 10 20

   * - Cell
     - Type
     - w (um)
     - l (um)
     - Input fingers
     - Ratio
     - Outputs
     - Input current
   * - ``mirror_nfet_small``
     - nfet
     - 1
     - 0.5
     - 2
     - 2
     - 2
     - 2 uA
   * - ``mirror_nfet_medium``
     - nfet
     - 4
     - 2
     - 4
     - 1
     - 4
     - 10 uA
   * - ``mirror_nfet_large``
     - nfet
     - 8
     - 2
     - 8
     - 1
     - 2
     - 20 uA
   * - ``mirror_pfet_small``
     - pfet
     - 1
     - 0.5
     - 2
     - 2
     - 2
     - 2 uA
   * - ``mirror_pfet_medium``
     - pfet
     - 5
     - 1
     - 4
     - 1
     - 4
     - 10 uA
   * - ``mirror_pfet_large``
     - pfet
     - 8
     - 2
     - 8
     - 1
     - 2
     - 20 uA
   * - ``mirror_pfet_fanout2``
     - pfet
     - 5
     - 1
     - 4
     - 1
     - 2
     - 10 uA
   * - ``mirror_pfet_fanout8``
     - pfet
     - 5
     - 1
     - 4
     - 1
     - 8
     - 10 uA

The tiles and range cells below are signed off for DRC, LVS and extraction.
The range cells hold the short-length, many-dummy, two-row and odd-length
corners of the option range, and no bench needs them. The benches measure
``pair_nfet_tiled`` and ``mirror_nfet_tiled`` at the small cell's current,
and no bench measures the other tiles.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Cell
     - Call
   * - ``pair_nfet_tiled``
     - ``pair_nfet_small``, 2 by 1
   * - ``pair_nfet_stacked``
     - ``pair_nfet_small``, 1 by 2
   * - ``pair_pfet_tiled``
     - ``pair_pfet_small``, 3 by 3
   * - ``mirror_nfet_tiled``
     - ``mirror_nfet_small``, 2 by 2
   * - ``pair_nfet_range_short``
     - ``-type nfet -w 1 -l 0.18 -fingers 2 -dummies 2 -pattern ABBA``
   * - ``pair_pfet_range_short``
     - ``-type pfet -w 1 -l 0.15 -fingers 2 -dummies 2 -pattern ABBA``
   * - ``pair_nfet_range_wide``
     - ``-type nfet -w 7.5 -l 0.18 -fingers 2 -dummies 2 -pattern ABBA``
   * - ``pair_pfet_range_rows``
     - ``-type pfet -w 7.5 -l 0.15 -fingers 2 -dummies 3 -pattern AB/BA``
   * - ``pair_pfet_range_tiled``
     - ``pair_pfet_range_rows``, 2 by 1
   * - ``pair_nfet_range_odd``
     - ``-type nfet -w 1 -l 0.175 -fingers 2 -pattern ABBA``
   * - ``pair_pfet_range_odd``
     - ``-type pfet -w 1 -l 0.165 -fingers 2 -pattern ABBA``
   * - ``mirror_nfet_range_odd``
     - ``-type nfet -w 1 -l 0.435 -fingers 2 -ratio 2 -outputs 1``
   * - ``mirror_pfet_range_odd``
     - ``-type pfet -w 1 -l 0.165 -fingers 4 -outputs 3 -dummies 2``

8 Results
---------

8.1 Sign-off run
~~~~~~~~~~~~~~~~

The figures of this section come from ``signoff run signoff/primitives.toml``
on a clean clone at commit ``c1f4c2a``, which ended in ``SIGNOFF OPEN`` with
only the two cascode rows open. DRC (KLayout and Magic's full rules), LVS and
extraction with wire resistance passed for all 27 cells, the lock check
passed, and the ``dummy_spacing`` fault failed DRC on ``difftap.3`` as it
must. The worst values are taken from each corner's ``run.log``, in the order
the benches print them.

8.2 Pair offset
~~~~~~~~~~~~~~~

The table gives the worst ``pair_offset`` of each size over the seven
corners, against the limit of 200 uV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Worst offset (uV)
     - Corner
     - Area (um2)
   * - ``pair_nfet_small``
     - 1.07
     - ``ff_hot``
     - 112.2
   * - ``pair_nfet_medium``
     - 101.8
     - ``ff_hot``
     - 590.9
   * - ``pair_nfet_large``
     - 0.003
     - ``fs_cold``
     - 617.8
   * - ``pair_pfet_small``
     - 2.03
     - ``ff_hot``
     - 114.7
   * - ``pair_pfet_medium``
     - 0.002
     - ``ff_hot``
     - 482.6
   * - ``pair_pfet_large``
     - 0.002
     - ``ss_hot``
     - 1114.8
   * - ``pair_nfet_tiled``, each tile
     - 1.07
     - ``ff_hot``
     - 219.3

The offsets of the two-row pairs are at the bench's numerical floor, because
those cells are symmetric under a half turn with A and B exchanged. The
offset of the 1:4 pair is the drop of its wide side's 10 uA in source wiring
that both sides have in equal measure.

8.3 Mirror ratio
~~~~~~~~~~~~~~~~

The table gives the worst ``mirror_ratio`` over every output of each size and
the seven corners, against the limit of 1%.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Worst error (%)
     - Corner
     - Area (um2)
   * - ``mirror_nfet_small``
     - 0.090
     - ``ff_cold``
     - 125.9
   * - ``mirror_nfet_medium``
     - 0.148
     - ``ff_cold``
     - 740.8
   * - ``mirror_nfet_large``
     - 0.110
     - ``ff_cold``
     - 975.9
   * - ``mirror_pfet_small``
     - 0.176
     - ``ff_cold``
     - 128.5
   * - ``mirror_pfet_medium``
     - 0.186
     - ``ff_cold``
     - 506.2
   * - ``mirror_pfet_large``
     - 0.088
     - ``ff_cold``
     - 984.8
   * - ``mirror_pfet_fanout2``
     - 0.214
     - ``ff_cold``
     - 295.4
   * - ``mirror_pfet_fanout8``
     - 0.115
     - ``ff_cold``
     - 1060.7
   * - ``mirror_nfet_tiled``, each tile
     - 0.090
     - ``ff_cold``
     - 472.2

8.4 Pair offset sigma
~~~~~~~~~~~~~~~~~~~~~

The sigma below comes from one run of ``signoff sim signoff/primitives.toml
pair --samples 30``, the first step of ``make sigma``, at TT with mismatch
on and seeds 1 to 30, on a clean clone at commit ``c584ea5``. The pair cells
of that commit equal those of ``c1f4c2a`` apart from timestamps. The bench
prints the offset without its sign, so ``doc/sigma.tcl``, the second step,
gives the RMS over the samples, which stands for the sigma where the
systematic offset is small beside it. Thirty samples place the RMS within
about 0.75 to 1.25 times the true sigma in 95% of runs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Gate area a side (um2)
     - RMS offset (uV)
     - Largest (uV)
   * - ``pair_nfet_small``
     - 1
     - 8199
     - 20078
   * - ``pair_nfet_medium``
     - 20 A, 80 B
     - 1171
     - 2539
   * - ``pair_nfet_large``
     - 64
     - 650
     - 1444
   * - ``pair_pfet_small``
     - 1
     - 8071
     - 21302
   * - ``pair_pfet_medium``
     - 40
     - 1463
     - 3346
   * - ``pair_pfet_large``
     - 160
     - 701
     - 1709
   * - ``pair_nfet_tiled``, tile 1
     - 1
     - 5384
     - 12070
   * - ``pair_nfet_tiled``, tile 2
     - 1
     - 6695
     - 13389

As a hand check, the kit's matching constant for the pfet threshold is
5.856 mV um, and its spread between two devices of area A is that constant
times the square root of 2/A. For ``pair_pfet_large``, with 160 um2 a side,
that is 5.856 x sqrt(2/160) = 0.655 mV, against 0.701 mV measured. The kit
scales the nfet threshold spread further by the finger's width and length,
by 1.51 at 1 um by 0.5 um, 1.10 at 2.5 um by 2 um and 1.06 at 4 um by 2 um,
so the small nfet pair's 4.75 mV by area alone becomes 7.15 mV. Every size
then lies within 0.75 to 1.27 times its estimate. The three estimates of the
small nfet pair (the lone cell and two tiles) pool to 6.86 mV.

9 Gate-area density
-------------------

The block's area depends on how densely the primitives draw their gates. The
table gives each signed-off cell's gate area (devices only, dummies left out)
over its ``area_um2`` from the run of section 8.1, as printed by
``make density``. As a check, ``pair_nfet_large`` has 16 fingers of 4 um by
2 um, 128 um2, in 617.8 um2, which is 20.7%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Gate area (um2)
     - Cell area (um2)
     - Density (%)
   * - ``pair_nfet_small``
     - 2.0
     - 112.2
     - 1.8
   * - ``pair_nfet_medium``
     - 100.0
     - 590.9
     - 16.9
   * - ``pair_nfet_large``
     - 128.0
     - 617.8
     - 20.7
   * - ``pair_pfet_small``
     - 2.0
     - 114.7
     - 1.7
   * - ``pair_pfet_medium``
     - 80.0
     - 482.6
     - 16.6
   * - ``pair_pfet_large``
     - 320.0
     - 1114.8
     - 28.7
   * - ``pair_nfet_tiled``
     - 4.0
     - 219.3
     - 1.8
   * - ``pair_nfet_stacked``
     - 4.0
     - 214.9
     - 1.9
   * - ``pair_pfet_tiled``
     - 18.0
     - 930.7
     - 1.9
   * - ``pair_nfet_range_short``
     - 0.7
     - 104.5
     - 0.7
   * - ``pair_pfet_range_short``
     - 0.6
     - 104.9
     - 0.6
   * - ``pair_nfet_range_wide``
     - 5.4
     - 192.1
     - 2.8
   * - ``pair_pfet_range_rows``
     - 4.5
     - 329.2
     - 1.4
   * - ``pair_pfet_range_tiled``
     - 9.0
     - 638.6
     - 1.4
   * - ``pair_nfet_range_odd``
     - 0.7
     - 97.1
     - 0.7
   * - ``pair_pfet_range_odd``
     - 0.7
     - 98.9
     - 0.7
   * - ``mirror_nfet_small``
     - 5.0
     - 125.9
     - 4.0
   * - ``mirror_nfet_medium``
     - 160.0
     - 740.8
     - 21.6
   * - ``mirror_nfet_large``
     - 384.0
     - 975.9
     - 39.3
   * - ``mirror_pfet_small``
     - 5.0
     - 128.5
     - 3.9
   * - ``mirror_pfet_medium``
     - 100.0
     - 506.2
     - 19.8
   * - ``mirror_pfet_large``
     - 384.0
     - 984.8
     - 39.0
   * - ``mirror_pfet_fanout2``
     - 60.0
     - 295.4
     - 20.3
   * - ``mirror_pfet_fanout8``
     - 180.0
     - 1060.7
     - 17.0
   * - ``mirror_nfet_tiled``
     - 20.0
     - 472.2
     - 4.2
   * - ``mirror_nfet_range_odd``
     - 2.6
     - 79.9
     - 3.3
   * - ``mirror_pfet_range_odd``
     - 2.6
     - 147.4
     - 1.8


10 Wire resistance case
-----------------------

The offset row only sees layout when wire resistance is extracted, so the
configuration sets ``parasitics = "rc"``. The unit test ``r9.test`` draws
``pair_nfet_small`` with device A's source columns tapped to metal only at
their top end and runs the same pair bench at TT on it. In the ``make test``
of the run of section 8.1 it gave 14.7 uV against 0.97 uV for the symmetric
pair, and the test requires the one-sided offset to exceed twice the
symmetric one.
