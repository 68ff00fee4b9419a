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
multi-output mirror, the wide-swing cascode mirror, the tiling of all three
and the layout check of their guard rings and centroids.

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
   lombias::cascode -name my_cascode -type pfet -w 1 -l 1 -lc 0.5 -fingers 4 -outputs 2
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
because it draws that cell's planned layout again and reads its pins. A tile
also writes ``NAME_inner.mag``, its copy of the cell without a ring, which
section 7 describes. A cell may be drawn again under its name, also after a
tile was drawn from it. A new cell under the name of a tile's copy is refused
with its reason while the tile exists. The loader stops with one line when
Magic has another technology loaded.

2.2 Building a list of cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A list file sets ``cells`` to generator calls without the ``lombias::``
prefix, as ``cells/primitives.tcl`` does, and ``lib/build.tcl`` draws every
entry in order. After each cell it writes ``NAME.gds``, the cell with its
subcells as Magic writes it, beside ``NAME.mag``. That GDS is the view the
library hands over, and the one sign-off reads. Magic passes a script no arguments, so the list comes from
``LOMBIAS_CELLS`` and the output folder from ``LOMBIAS_OUTPUT``. Their
defaults, ``cells/primitives.tcl`` and ``build/layout``, are taken from the
folder where Magic is started.

.. code-block:: sh

   LOMBIAS_CELLS=mycells.tcl LOMBIAS_OUTPUT=mylayout \
       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc /work/main/lib/build.tcl

The script prints ``built NAME`` for each cell and ``build: NAME:`` with the
message for each entry that fails or whose GDS is not written, goes on with the rest, and exits with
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
     - Fingers of device A of a pair, of the mirror's input, or of each cascode mirror device, from 1 to 200
   * - ``-dummies``
     - Dummy fingers at each row end, from 1 to 8

Every primitive draws its own guard ring, which is the body terminal of its
subcircuit. A cell without a ring cannot pass DRC and LVS alone, so the
library draws none until a block needs one.

The ring is also the only tap of a primitive, so the check refuses a call
whose diffusion would lie beyond the ring's latch-up reach. Magic's rules
LU.2 and LU.3 grow the tap contact by 14.915 um, in steps that stay short of
the 15 um of the rule, and the check holds every point of diffusion nearer
than that to the ring's tap contact, along x or y. A long single row of
fingers then reaches widths just under 27.85 um and two rows of a pair just
under 13.925 um. A mirror of 1 um fingers reaches fewer outputs, because its
tracks lie in channels beside the row.

Every primitive wires its rows in the same way. Each drain and source net
has a metal-2 track along each row, joined through a via to every contact
column of that net. Where all of a row's tracks fit over its diffusion at
least 0.32 um high, they lie there, and the source tracks share the height
that the others leave, because the drop along a long source track moves a
mirror's ratio. A track wider than 3 um keeps 0.28 um from its neighbours
(met2.3b). Where they do not fit, as with 1 um fingers, each track lies in a
channel beyond its side's gate band. Each side of a row has a gate band,
where the gates of one net join a poly strap. A band that holds only dummy
pads stands closer to the diffusion than one that holds a strap, because no
other gate's end cap needs clearing there.

Every port except ``body`` is labelled on metal 2 where it crosses the ring
at the left or right edge. A track leaves the cell at its net's edge, and a
gate net without a track takes a via on its strap contact and a metal-2 stub
to the edge. A net that must join a strap to a track, or tracks of several
rows, has a metal-1 vertical in the margin on its edge side. A strap with no
vertical is contacted over the dummies at its row end, where its band holds
no dummy pad. No two ports of a cell share a height on opposite edges, so
side-by-side tiles never join two nets at their common edge.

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

The subcircuit and the cell have the ports below, in this order. A's ports
are on the left edge and B's on the right edge.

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

Over the diffusion the tracks lie B's source, B's drain, A's drain and A's
source from the bottom, with the two sources equally wide. In channel mode
A's tracks lie above each row and B's below it. A's gates join a strap above
each row and B's a strap below it. In one row the straps are contacted over
the dummies at the row ends, A's at the left and B's at the right. In two
rows A's gate, drain and source join through verticals in the left margin
and B's in the right margin. The strap, track and via count of A mirror
those of B. In a two-row pattern such as ``ABBA/BAAB`` the whole cell maps
onto itself when it is turned by 180 degrees and A and B are exchanged.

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
device is diode-connected inside the cell. The input and the source are on
the left edge and the outputs on the right edge.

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
vertical in the left margin, where the input's track joins it as the diode
connection. The dummies take their gate ties above the row. In channel mode
the first outputs, up to half of all the nets rounded up, have their tracks
above the row, and the source, the input and the other outputs below it. A
fan-out of 8 thus has five channel tracks on each side.

6 Wide-swing cascode mirror
---------------------------

6.1 Options
~~~~~~~~~~~

The cascode mirror adds three options to the common ones.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Option
     - Meaning
   * - ``-lc``
     - Length of the cascode gate in um, on the 5 nm grid and inside a model bin with ``-w`` (default 0.5)
   * - ``-outputs``
     - Fan-out n, from 1 to 64, within the ring's reach of section 3 (default 2)
   * - ``-reference``
     - ``1`` draws the reference side, ``0`` the outputs alone (default 1)

Each finger is a mirror gate of length ``-l`` and a cascode gate of length
``-lc`` in series on one diffusion, so the cascode device has the mirror
device's width and finger count, and the option ``-wc`` of the plan is not
offered. The reference and every output have ``-fingers`` fingers, which
must be a multiple of 4.

6.2 Ports
~~~~~~~~~

The subcircuit and the cell have the ports below, in this order. The gate
and the source are on the left edge, the cascode gate and the outputs on the
right edge.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Description
   * - ``gate``
     - Mirror gate line. With the reference side it is also the reference cascode's drain, which takes the input current
   * - ``cascode``
     - Cascode gate line. With the reference side it is also the drain and both gates of the bias device, which takes the bias current
   * - ``output_1`` to ``output_n``
     - Drain of each output's cascode device
   * - ``source``
     - Sources of every mirror device, the bias device and the dummies
   * - ``body``
     - The guard ring

The node between the two gates of finger J of output K is ``middle_K_J`` in
the subcircuit, with K = 0 for the reference, and the layout labels it on the
local interconnect of its contact column, so that a bench probes it as
``v(xNAME.middle_K_J)`` on the extracted netlist. Without the reference side
the cell is a set of outputs on gate lines that come from elsewhere, as the
block's rows of sinks and sources take them behind their gate-line filters.

6.3 Design
~~~~~~~~~~

The reference side is the wide-swing arrangement of the referenced
conveyor analysis (Current-mode tunable ladder filters using multi-output
current controlled conveyors, section 4.2). The input current flows into the
reference cascode's drain, which is also the mirror gate line, and the bias
current into a diode-connected bias device, which sets the cascode gate
line. The reference's mirror device and every output's mirror device see
the same gate voltage, and each cascode, matched to the reference cascode at
equal current, holds its mirror device's drain at the reference's, whatever
the output voltage. The mirror devices therefore share one drain-source
voltage within a few mV while every cascode stays saturated.

The bias device is one unit of two stacked fingers whose four gates all
take the cascode gate line. The mirror's drain-source voltage is the bias
device's gate voltage at the bias current less the cascode's at the input
current, so it is set by the ratio of their W/L. Each finger of the bias unit
has a cascode gate of length ``-lc`` and, in place of the mirror gate, a bias
gate of length 60 ``-lc`` / ``-fingers`` less ``-lc``, rounded up to the
5 nm grid. The bias device then has 1/30 of the W/L of the reference
cascode, whose ``-fingers`` fingers each have a gate of length ``-lc``. A
cell is used with its bias current equal to its input current. In weak
inversion the mirror's drain-source voltage is then n UT ln 30, about 90 mV
times the slope factor n, at any current, and it is larger in moderate
inversion. A bias gate never is shorter than ``-l``, and where that bound
applies the ratio is above 30.

Where no model bin holds ``-w`` at the bias length, the call is refused in
one line that names ``-fingers`` and gives the length it needed. Four
fingers with ``-lc`` 1.45 um would need a bias gate 20.3 um long, for
example, beyond the longest bin.

6.4 Layout
~~~~~~~~~~

The cascode mirror is one row. Each unit is two stacked fingers about a
drain column, each finger running source, mirror gate, middle node, cascode
gate and drain, and neighbouring units share their source columns. The
reference's units stand on both sides of the bias unit in the middle of the
row, and the outputs' units stand outward from them in rounds that turn
direction, the left half the mirror image of the right, so every output has
the reference's centroid. The dummies are stacked fingers of the same two
lengths on islands of their own, one diffusion spacing from the row.

The mirror gates join a strap below the row and the cascode gates one above
it. The gate line's vertical in the left margin ties the lower strap to the
reference's drain track, and the cascode line's vertical in the right margin
ties the upper strap to the bias device's drain track. The left dummies take
their gate ties above the row and the right dummies below it, away from the
strap that leaves on that side. Without the reference side both straps are
contacted over the dummies at their row ends.

7 Tiling
--------

7.1 Drawing
~~~~~~~~~~~

``tile -name NAME -cell CELL -columns C -rows R`` places C by R tiles of a
cell drawn earlier in the session, each from 1 to 16. Each tile's ports become
``NET_K`` in the top cell, with K counted along rows from the lower left, and
``body`` is one port.

The tiles are not instances of CELL. The tile draws CELL again from the
layout that CELL's generator planned, without its ring and body pin, as the
cell ``NAME_inner``, and places that copy at every tile position. Tiles step
by the size of CELL less one ring width. The tile paints the ring in its own
cell, as the union of a ring around every tile position, so neighbours share
one ring edge and every tile keeps the tap reach of CELL drawn alone. The body
pin sits on that ring at the top centre of the tile, as on a primitive. A pfet
copy keeps an n-well over its own inside, so that none of its devices stands
outside n-well in the copy alone. The subcircuit is unchanged, one instance of
CELL's subcircuit for each tile, because LVS flattens the layout.

Each tile has a copy of its own, named after the tile, so two tiles of one
cell never share or draw over each other's copy, and CELL drawn again leaves
the copies as they were. A new cell under the name of a tile's copy is
refused while the tile exists, and so is a tile whose copy would take the
name of a primitive or a tile drawn in the session.

7.2 Magic's own check
~~~~~~~~~~~~~~~~~~~~~

A block is drawn from tiles, and a designer edits it in Magic with the
interactive check running, which checks each cell alone and then the places
where subcells meet, without flattening. When each tile was a whole primitive
with its own ring, the rings of neighbours lay on each other, and Magic
reported "This layer can't abut or partially overlap between subcells" along
every shared edge, although the flattened tile was clean. With the ring in the
tile's own cell, no layer partially overlaps between subcells.

The table gives the total that ``drc count total`` prints after
``drc style drc(full)`` and ``drc check`` on each unflattened tile. The count
before is that of the
build of commit ``b873614``, whose tiles held whole primitives, and the count
after that of the build of commit ``9dc27a1``. Every primitive drawn alone
counts 0 on both builds, and its layout is the same on both apart from
timestamps.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 48

   * - Tile
     - Before
     - After
     - Copy alone, markers by rule
   * - ``pair_nfet_tiled``
     - 2
     - 0
     - 11 LU.2
   * - ``pair_nfet_stacked``
     - 4
     - 0
     - 11 LU.2
   * - ``pair_pfet_tiled``
     - 16
     - 0
     - 1 nwell.4, 11 LU.3
   * - ``pair_pfet_range_tiled``
     - 2
     - 0
     - 1 nwell.4, 24 LU.3
   * - ``mirror_nfet_tiled``
     - 9
     - 0
     - 15 LU.2
   * - ``cascode_nfet_tiled``
     - 16
     - 0
     - 35 LU.2
   * - ``cascode_pfet_row``
     - 2
     - 0
     - 1 nwell.4, 31 LU.3

A copy loaded alone has no tap. Magic then reports the latch-up rule LU.2 or
LU.3 on its diffusion and, on a pfet copy, nwell.4 on its n-well, and nothing
else. The last column counts the markers of ``drc listall why``. On a pfet
copy ``drc count total`` gives 1, because the n-well marker covers the LU.3
markers and the count is of merged error areas. In the tile, the ring meets
all of these rules.

Flattened, a tile holds the same paint as before except at the body pin. The
old tile had a body via and metal-2 stub in the ring of every instance, and
the new tile has one, at its top centre. KLayout's XOR of each tile's GDS, as
sign-off writes it at the two commits, finds no other difference, the contact
cuts of the shared ring edges included. The sign-off run at commit
``9dc27a1`` passed DRC, LVS and extraction on all seven tiles.

8 Signed-off variants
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
     - ``ABBA``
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
     - ``ABBA``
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
the 7.9 ohm that the source pin, its vias and its vertical added in the
channel-routed layout of the run at ``c1f4c2a`` put the offset near 400 uV.
That case was not run again on the present layout.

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

Each cascode mirror is held at the input current below, which each output
also carries. The medium sizes are the block's branch devices. The sink's
mirror device has 150 um2 at W/L 24 and its cascode W/L 120. The source's
mirror device has 288 um2 at W/L 50 and its cascode W/L 200.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 10 10 18

   * - Cell
     - Type
     - w (um)
     - l (um)
     - lc (um)
     - Fingers
     - Outputs
     - Input current
   * - ``cascode_nfet_small``
     - nfet
     - 1
     - 1
     - 0.5
     - 4
     - 2
     - 2 uA
   * - ``cascode_nfet_medium``
     - nfet
     - 5
     - 2.5
     - 0.5
     - 12
     - 4
     - 10 uA
   * - ``cascode_nfet_large``
     - nfet
     - 5
     - 4
     - 0.5
     - 16
     - 2
     - 20 uA
   * - ``cascode_pfet_small``
     - pfet
     - 1
     - 1
     - 0.5
     - 4
     - 2
     - 2 uA
   * - ``cascode_pfet_medium``
     - pfet
     - 10
     - 2.4
     - 0.6
     - 12
     - 4
     - 10 uA
   * - ``cascode_pfet_large``
     - pfet
     - 10
     - 3
     - 0.6
     - 16
     - 2
     - 20 uA

Each size's bias current equals its input current. The table gives the
length of its bias gate from section 6.3, the ratio of the reference
cascode's W/L to the bias device's, and the reference's mirror drain-source
voltage and the worst compliance at those currents, from the run of
section 9.1. The voltage is that of the first finger, the same at both ends
of the ramp, and the compliance is the worst over every output and the seven
corners, against the limit of 2%.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 9 8 11 12 9 9

   * - Cell
     - Input current
     - Bias current
     - Bias gate (um)
     - W/L ratio
     - Reference VDS at TT (mV)
     - Reference VDS, corners (mV)
     - Worst compliance (%)
     - Corner
   * - ``cascode_nfet_small``
     - 2 uA
     - 2 uA
     - 7.0
     - 30
     - 173.4
     - 158.6 to 202.1
     - 0.424
     - ``ff_cold``
   * - ``cascode_nfet_medium``
     - 10 uA
     - 10 uA
     - 2.5
     - 36
     - 140.0
     - 129.7 to 160.3
     - 0.382
     - ``ff_cold``
   * - ``cascode_nfet_large``
     - 20 uA
     - 20 uA
     - 4
     - 72
     - 220.0
     - 204.0 to 252.7
     - 0.140
     - ``ff_cold``
   * - ``cascode_pfet_small``
     - 2 uA
     - 2 uA
     - 7.0
     - 30
     - 392.7
     - 361.9 to 435.1
     - 0.484
     - ``ss_hot``
   * - ``cascode_pfet_medium``
     - 10 uA
     - 10 uA
     - 2.4
     - 30
     - 226.7
     - 208.1 to 255.7
     - 0.063
     - ``sf_cold``
   * - ``cascode_pfet_large``
     - 20 uA
     - 20 uA
     - 3
     - 48
     - 309.2
     - 287.5 to 344.8
     - 0.059
     - ``ff_hot``

The small sizes run in moderate inversion, where the same ratio gives more
voltage than in weak inversion. The small pfet's 393 mV at TT is close to
the 0.4 V of headroom where the compliance range starts, and its compliance
is still 0.48% at worst (section 9.4). Before the bias gate took its
length from the options, every bias gate had the length ``-l``. The small
nfet size then needed three times its input current as bias, and at equal
currents its mirror sat at 75 mV and its compliance read 3.2% at TT in a
schematic run.

``cascode_pfet_output`` is the source size without its reference side and
with one output, and ``cascode_pfet_row`` places four of it side by side as
the block's row of source outputs. The bench feeds the row from the gate
lines of ``cascode_pfet_medium``, so each of its outputs is judged at 10 uA
against that reference. ``cascode_nfet_tiled`` places the small nfet size 3
by 3, and no bench measures it.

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
   * - ``cascode_pfet_output``
     - ``-type pfet -w 10 -l 2.4 -lc 0.6 -fingers 12 -outputs 1 -reference 0``
   * - ``cascode_nfet_tiled``
     - ``cascode_nfet_small``, 3 by 3
   * - ``cascode_pfet_row``
     - ``cascode_pfet_output``, 4 by 1
   * - ``cascode_nfet_range_short``
     - ``-type nfet -w 1 -l 0.15 -lc 0.15 -fingers 4 -outputs 3 -dummies 2``
   * - ``cascode_pfet_range_odd``
     - ``-type pfet -w 1 -l 0.165 -lc 0.175 -fingers 4 -outputs 1 -reference 0``

9 Results
---------

9.1 Sign-off run
~~~~~~~~~~~~~~~~

The figures of this section come from the run of
``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone
of commit ``ad99cd5``, with an empty ``HOME`` and pinned to two cores by
``taskset -c 0,1``. It ended in ``SIGNOFF PASS``. DRC (KLayout and Magic's
full rules), LVS and extraction with wire resistance passed for all 38 cells,
the lock check passed, the four rows held at all seven corners, and the
``dummy_spacing`` fault failed DRC as it must. The run took 122 s, and the
whole of ``.ci/run`` 159 s. Two at a time, the 21 bench runs took 0.6 to
3.3 s each for the pair and mirror benches and 10.7 to 15.1 s each for the
cascode bench. No operating point of any run needed gmin stepping, source
stepping or the transient fallback. The cascode bench reads its figures to
``reltol`` 1e-5 and starts its gate lines from nodesets at their TT
operating points. The worst values are taken from each corner's
``run.log``, in the order the benches print them.

9.2 Pair offset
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
     - 66.5
   * - ``pair_nfet_medium``
     - 47.8
     - ``ff_hot``
     - 309.5
   * - ``pair_nfet_large``
     - 13.3
     - ``fs_cold``
     - 327.2
   * - ``pair_pfet_small``
     - 2.03
     - ``ff_hot``
     - 68.3
   * - ``pair_pfet_medium``
     - 2.95
     - ``ff_hot``
     - 238.8
   * - ``pair_pfet_large``
     - 0.005
     - ``ff_cold``
     - 746.5
   * - ``pair_nfet_tiled``, each tile
     - 1.07
     - ``ff_hot``
     - 128.1

The offset of the two-row ``pair_pfet_large`` is at the bench's numerical
floor, because the cell is symmetric under a half turn with A and B
exchanged. The one-row pairs are symmetric about their middle but not under
that turn, since A's tracks lie above B's, and they show up to 13.3 uV. The
offset of the 1:4 pair is the drop of its wide side's 10 uA in source wiring
that both sides have in equal measure. It was 101.8 uV in the channel-routed
layout of the run at ``c1f4c2a`` and is 47.8 uV on the source tracks over the
diffusion.

9.3 Mirror ratio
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
     - 0.091
     - ``ff_cold``
     - 94.7
   * - ``mirror_nfet_medium``
     - 0.188
     - ``ff_cold``
     - 356.2
   * - ``mirror_nfet_large``
     - 0.026
     - ``ff_cold``
     - 668.1
   * - ``mirror_pfet_small``
     - 0.177
     - ``ff_cold``
     - 96.9
   * - ``mirror_pfet_medium``
     - 0.211
     - ``ff_cold``
     - 246.5
   * - ``mirror_pfet_large``
     - 0.034
     - ``ff_cold``
     - 676.2
   * - ``mirror_pfet_fanout2``
     - 0.229
     - ``ff_cold``
     - 167.3
   * - ``mirror_pfet_fanout8``
     - 0.252
     - ``ff_cold``
     - 404.9
   * - ``mirror_nfet_tiled``, each tile
     - 0.091
     - ``ff_cold``
     - 352.4

9.4 Cascode ratio, compliance and drain matching
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cascode bench ramps each output's headroom from 0.22 V to 1.4 V over
59 ms. The ramp has corners at 0.4 V and at vdd / 2, so that the simulator
takes a point at each, and every figure is read from the ramp at 10 mV steps.
``ratio_error_pct`` is each output's error at vdd / 2, and ``compliance_pct``
is the difference between its largest and smallest current over 0.4 to
1.4 V, as a share of the design current. The table gives the worst ratio
error over every output and the seven corners, against the limit of 1%. The
worst compliance of each size is in the bias table of section 8. The row's
outputs, fed from the medium pfet's gate lines, change by 0.063% at worst, at
``sf_cold``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cell
     - Worst ratio error (%)
     - Corner
     - Area (um2)
   * - ``cascode_nfet_small``
     - 0.245
     - ``ff_cold``
     - 411.6
   * - ``cascode_nfet_medium``
     - 0.545
     - ``ff_cold``
     - 1810.5
   * - ``cascode_nfet_large``
     - 0.273
     - ``ff_cold``
     - 2086.1
   * - ``cascode_pfet_small``
     - 0.184
     - ``ff_cold``
     - 417.9
   * - ``cascode_pfet_medium``
     - 0.077
     - ``ff_cold``
     - 2996.5
   * - ``cascode_pfet_large``
     - 0.087
     - ``ff_cold``
     - 2847.7
   * - ``cascode_pfet_row``, each output
     - 0.306
     - ``ff_cold``
     - 2703.5

The row of source outputs is fed by the gate lines of
``cascode_pfet_medium`` and judged against that cell's input current, so its
ratio error includes the matching between two cells. It read 1.65% at TT
before the source tracks took the spare height of the diffusion, because the
drop along the medium cell's source track, over 200 um long, raised the reference's
source potential against the row's.

The bench also prints each size's reference mirror drain-source voltage,
given in section 8, and each output's offset from it, first finger of each
device, at 0.4 V and 1.4 V of headroom. The table gives the offsets at TT and
their range over the seven corners. Every output's mirror device stays within
7.3 mV of the reference at every corner, with two exceptions at 0.4 V of
headroom. The large pfet size reaches -13.3 mV in the hot corners, where its
reference's mirror drain sits 341 to 345 mV from the rail and leaves the
cascodes 55 to 59 mV. The small pfet size's reference sits 362 to 435 mV
from the rail, close to or beyond the 0.4 V of headroom, so each output's
mirror drain falls below it, by up to 73.9 mV at ``ss_hot``. Its output
current still changes by at most 0.48% over the range.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell
     - Offset at 0.4 V, TT (mV)
     - Offset at 1.4 V, TT (mV)
     - Offset, all corners (mV)
   * - ``cascode_nfet_small``
     - -2.49, -2.52
     - 5.48, 5.44
     - -2.84 to 6.47
   * - ``cascode_nfet_medium``
     - -2.15 to -2.28
     - 4.79 to 4.92
     - -2.58 to 6.23
   * - ``cascode_nfet_large``
     - -2.62, -2.64
     - 5.10, 5.08
     - -2.94 to 6.42
   * - ``cascode_pfet_small``
     - -40.64, -40.70
     - 1.87, 1.78
     - -73.85 to 3.16
   * - ``cascode_pfet_medium``
     - -4.66 to -4.70
     - 1.54 to 1.59
     - -4.97 to 2.42
   * - ``cascode_pfet_large``
     - -7.22, -7.19
     - 1.53, 1.56
     - -13.28 to 2.44

The source size also holds at the block's worst headroom, a source at 1.4 V
from 1.62 V. The bench prints ``source_compliance_pct``, the change of each
of the medium pfet mirror's four outputs and the row's four outputs over the
whole ramp from 0.22 V, and the table gives the worst of the eight at each
1.62 V corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - VDD (V)
     - Worst change, 0.22 to 1.4 V (%)
     - Outputs
   * - ``ss_cold``
     - 1.62
     - 0.301
     - medium and row, all eight
   * - ``ss_hot``
     - 1.62
     - 0.588
     - medium and row, all eight
   * - ``sf_cold``
     - 1.62
     - 0.294
     - medium and row, all eight
   * - ``fs_cold``
     - 1.62
     - 0.319
     - medium and row, all eight

9.5 Pair offset sigma
~~~~~~~~~~~~~~~~~~~~~

The sigma below comes from one run of ``make sigma`` in the project folder
at commit ``b44db65``. Its first step, ``signoff sim signoff/primitives.toml
pair --samples 30``, runs at TT with mismatch on and seeds 1 to 30. The
bench prints the offset without its sign, so ``doc/sigma.tcl``, the second
step, gives the RMS over the samples, which stands for the sigma where the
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
     - 9091
     - 21320
   * - ``pair_nfet_medium``
     - 20 A, 80 B
     - 1048
     - 2264
   * - ``pair_nfet_large``
     - 64
     - 678
     - 1696
   * - ``pair_pfet_small``
     - 1
     - 7977
     - 22655
   * - ``pair_pfet_medium``
     - 40
     - 1611
     - 3710
   * - ``pair_pfet_large``
     - 160
     - 632
     - 1640
   * - ``pair_nfet_tiled``, tile 1
     - 1
     - 8445
     - 19572
   * - ``pair_nfet_tiled``, tile 2
     - 1
     - 6307
     - 13941

As a hand check, the kit's matching constant for the pfet threshold is
5.856 mV um, and its spread between two devices of area A is that constant
times the square root of 2/A. For ``pair_pfet_large``, with 160 um2 a side,
that is 5.856 x sqrt(2/160) = 0.655 mV, against 0.632 mV measured. The kit
scales the nfet threshold spread further by the finger's width and length,
by 1.51 at 1 um by 0.5 um, 1.10 at 2.5 um by 2 um and 1.06 at 4 um by 2 um,
so the small nfet pair's 4.75 mV by area alone becomes 7.15 mV. Every size
then lies within 0.88 to 1.27 times its estimate. The three estimates of the
small nfet pair (the lone cell and two tiles) pool to 8.04 mV.

10 Gate-area density
--------------------

The block's area depends on how densely the primitives draw their gates. The
table gives each signed-off cell's gate area (devices only, dummies left out)
over its ``area_um2``, before and after the tracks moved over the diffusion.
The before columns are those of the run at ``c1f4c2a``, with the channel
routing and the two-row patterns of ``pair_nfet_large`` and
``pair_pfet_medium``. The after columns come from the run of section 9.1, as
printed by ``make density``, and the cascode cells are new. As a check,
``pair_pfet_large`` has 32 fingers of 5 um by 2 um, 320 um2, in 746.5 um2,
which is 42.9%.

The library's bar is 40% for every cell of 16 fingers or more whose fingers
are all at least 4 um wide. ``make density-check``, part of ``make test``,
prints each such cell's density against the bar and fails when one falls
below it unless ``cells/density_misses.txt`` lists it with its reason. Two
cells are listed. ``pair_nfet_large`` reaches 39.1%, and ``pair_pfet_medium``,
the W/L 40 core pair at 1 um length, 33.5%. A probe that joined each run of
one device into one island drew ``pair_nfet_large`` near 41%, but gave A in
``ABBA`` more source columns than B, so the two-finger islands of section 4.3
stay. ``mirror_pfet_medium`` meets the bar at 40.6%.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Cell
     - Gate area (um2)
     - Before, area (um2)
     - Before (%)
     - After, area (um2)
     - After (%)
   * - ``pair_nfet_small``
     - 2.0
     - 112.2
     - 1.8
     - 66.5
     - 3.0
   * - ``pair_nfet_medium``
     - 100.0
     - 590.9
     - 16.9
     - 309.5
     - 32.3
   * - ``pair_nfet_large``
     - 128.0
     - 617.8
     - 20.7
     - 327.2
     - 39.1
   * - ``pair_pfet_small``
     - 2.0
     - 114.7
     - 1.7
     - 68.3
     - 2.9
   * - ``pair_pfet_medium``
     - 80.0
     - 482.6
     - 16.6
     - 238.8
     - 33.5
   * - ``pair_pfet_large``
     - 320.0
     - 1114.8
     - 28.7
     - 746.5
     - 42.9
   * - ``pair_nfet_tiled``
     - 4.0
     - 219.3
     - 1.8
     - 128.1
     - 3.1
   * - ``pair_nfet_stacked``
     - 4.0
     - 214.9
     - 1.9
     - 127.2
     - 3.1
   * - ``pair_pfet_tiled``
     - 18.0
     - 930.7
     - 1.9
     - 540.6
     - 3.3
   * - ``pair_nfet_range_short``
     - 0.7
     - 104.5
     - 0.7
     - 59.0
     - 1.2
   * - ``pair_pfet_range_short``
     - 0.6
     - 104.9
     - 0.6
     - 58.9
     - 1.0
   * - ``pair_nfet_range_wide``
     - 5.4
     - 192.1
     - 2.8
     - 81.2
     - 6.6
   * - ``pair_pfet_range_rows``
     - 4.5
     - 329.2
     - 1.4
     - 201.7
     - 2.2
   * - ``pair_pfet_range_tiled``
     - 9.0
     - 638.6
     - 1.4
     - 388.3
     - 2.3
   * - ``pair_nfet_range_odd``
     - 0.7
     - 97.1
     - 0.7
     - 51.9
     - 1.3
   * - ``pair_pfet_range_odd``
     - 0.7
     - 98.9
     - 0.7
     - 53.0
     - 1.2
   * - ``mirror_nfet_small``
     - 5.0
     - 125.9
     - 4.0
     - 94.7
     - 5.3
   * - ``mirror_nfet_medium``
     - 160.0
     - 740.8
     - 21.6
     - 356.2
     - 44.9
   * - ``mirror_nfet_large``
     - 384.0
     - 975.9
     - 39.3
     - 668.1
     - 57.5
   * - ``mirror_pfet_small``
     - 5.0
     - 128.5
     - 3.9
     - 96.9
     - 5.2
   * - ``mirror_pfet_medium``
     - 100.0
     - 506.2
     - 19.8
     - 246.5
     - 40.6
   * - ``mirror_pfet_large``
     - 384.0
     - 984.8
     - 39.0
     - 676.2
     - 56.8
   * - ``mirror_pfet_fanout2``
     - 60.0
     - 295.4
     - 20.3
     - 167.3
     - 35.9
   * - ``mirror_pfet_fanout8``
     - 180.0
     - 1060.7
     - 17.0
     - 404.9
     - 44.5
   * - ``mirror_nfet_tiled``
     - 20.0
     - 472.2
     - 4.2
     - 352.4
     - 5.7
   * - ``mirror_nfet_range_odd``
     - 2.6
     - 79.9
     - 3.3
     - 59.5
     - 4.4
   * - ``mirror_pfet_range_odd``
     - 2.6
     - 147.4
     - 1.8
     - 105.1
     - 2.5
   * - ``cascode_nfet_small``
     - 33.0
     - new
     - new
     - 411.6
     - 8.0
   * - ``cascode_nfet_medium``
     - 930.0
     - new
     - new
     - 1810.5
     - 51.4
   * - ``cascode_nfet_large``
     - 1125.0
     - new
     - new
     - 2086.1
     - 53.9
   * - ``cascode_pfet_small``
     - 33.0
     - new
     - new
     - 417.9
     - 7.9
   * - ``cascode_pfet_medium``
     - 1860.0
     - new
     - new
     - 2996.5
     - 62.1
   * - ``cascode_pfet_large``
     - 1800.0
     - new
     - new
     - 2847.7
     - 63.2
   * - ``cascode_pfet_output``
     - 360.0
     - new
     - new
     - 683.3
     - 52.7
   * - ``cascode_nfet_tiled``
     - 297.0
     - new
     - new
     - 3478.9
     - 8.5
   * - ``cascode_pfet_row``
     - 1440.0
     - new
     - new
     - 2703.5
     - 53.3
   * - ``cascode_nfet_range_short``
     - 9.3
     - new
     - new
     - 248.7
     - 3.7
   * - ``cascode_pfet_range_odd``
     - 1.4
     - new
     - new
     - 33.1
     - 4.1

11 Wire resistance case
------------------------

The offset row only sees layout when wire resistance is extracted, so the
configuration sets ``parasitics = "rc"``. The unit test ``r9.test`` draws
``pair_nfet_small`` with device A's source columns tapped to metal only at
their top end and runs the same pair bench at TT on it. In a ``make unit``
run on the sources of commit ``b44db65`` it gave 14.7 uV against 0.98 uV for
the symmetric pair, and the test requires the one-sided offset to exceed
twice the symmetric one.

12 Layout check
---------------

``checks/layout.tcl`` checks in Magic that every primitive instance in a
layout lies inside a closed guard ring of the right tap, and that the sides of
each primitive share one gate-area centroid. It reads the layout and its
extraction, never the generator's options, so it serves the block as well as
the library. ``make layout-check`` runs it on every cell listed in
``cells/primitives.tcl`` as part of ``make test``, and ``make layout-cases``
redraws its test layouts. A tile's copy in ``build/layout`` is not checked
alone, because its ring is the tile's paint. A run on other files names them
in ``LAYOUT_CHECK_FILES`` and a work folder in ``LAYOUT_CHECK_WORK``.

.. code-block:: sh

   LAYOUT_CHECK_FILES="layout/my_pair.mag layout/my_tiles.mag" LAYOUT_CHECK_WORK=check \
       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
       /work/main/checks/layout.tcl

12.1 What it reads
~~~~~~~~~~~~~~~~~~

The check reads each ``.mag`` file and its subcells as text. Every line must
be one that Magic writes and the file must reach its end marker, so a cut or
garbled file fails. Arrays and non-Manhattan paint are not read and fail.
Coordinates are brought to Magic's internal units, which the extraction
uses. Magic then extracts the whole hierarchy into a folder of its own for
each file.

A cell is a primitive instance when its ports name one. The check does not
open a primitive, and opens every other cell to find the primitives inside.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Primitive
     - Ports that name it
   * - Pair
     - ``drain_a`` and ``drain_b``
   * - Mirror
     - ``input`` and at least one ``output_K``
   * - Cascode mirror
     - ``gate``, ``cascode`` and at least one ``output_K``

Each extracted MOS device of a primitive is matched to the connected region
of one gate layer (``nmos``, ``pmos`` or another gate layer of the kit's
technology) that holds its corner, and the region's area must equal the
extracted length times width. A region that no device or two devices claim,
or a device without a region, fails.

A device whose gate lies on ``source``, ``source_a``, ``source_b`` or
``body`` is a dummy and is left out of the centroids. Every other device
takes its side from the ports on its diffusion, as the table below gives.
Devices that share a diffusion net that is no port, such as the two gates of
a cascode finger on their middle node, share one side. A device that reaches
no side, or two, fails.

.. list-table::
   :header-rows: 1
   :widths: 24 36 20

   * - Primitive
     - Port on the diffusion
     - Side
   * - Pair
     - ``drain_a`` or ``source_a``
     - ``a``
   * - Pair
     - ``drain_b`` or ``source_b``
     - ``b``
   * - Mirror
     - ``input``
     - ``input``
   * - Cascode mirror
     - ``gate``
     - ``input``
   * - Cascode mirror
     - ``cascode``
     - ``bias``
   * - Mirror and cascode mirror
     - ``output_K``
     - ``output_K``

Each side's centroid is the area-weighted centre of the gate rectangles of
its devices. Side ``b`` is held to ``a``, and each output and the bias unit to
``input``. A cascode mirror drawn with ``-reference 0`` has no input side,
and its outputs are held to ``output_1``. The limit is 5 nm in x and in y, in
the primitive's own axes. Every side that the ports name must hold a device,
except the input of a cascode mirror.

For the ring, the check takes the tap of the whole layout that lies within
1 um of the instance's outline. An nfet device needs p+ tap (``psubdiff``
and its contacts) outside the n-well, and a pfet device n+ tap
(``nsubdiff`` and its contacts) inside it. The ring is closed when free space
from the edge of that area reaches no gate of the instance. A neighbouring
tile's ring that lies on the shared edge therefore closes a tile's side, and a
ring around a whole block does not count for the primitives inside it. A
tile's copy carries the ports of its primitive, so each copy in a tile is a
primitive instance, and its ring is the tap that the tile paints around it.

12.2 What it reports
~~~~~~~~~~~~~~~~~~~~

Each failure is one line that starts with ``FAIL`` and names the file's cell,
the instance path with its cell, and the ring or the side with its numbers.
Each file then gets a ``pass`` or ``fail`` line with its count of primitive
instances, the largest centroid offset and the check's run time, and the last
line counts the files and the failures. The command exits non-zero on any
failure. The lines below are those of the test layouts of section 12.4.

.. code-block:: text

   FAIL ring_gap: ring of p+ tap in the substrate is open on the bottom edge at x 3.000 to 3.300 um
   FAIL ring_wrong_tap: ring around the nfet devices has no p+ tap in the substrate, only n+ tap
   FAIL pair_aabb: centroid of b is offset from a by dx 2800.00 nm and dy 0.00 nm, past 5 nm; a at (2.35000, 0.50000) um, b at (5.15000, 0.50000) um
   FAIL pair_no_side: device at (8.400, 0.000) um (gate gate_a, diffusion a_1620_0#, a_1780_0#) belongs to no side

12.3 What it does not check
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check does not look at the ring's contacts and metal, at the tap's reach
under the latch-up rules, which DRC checks, or at devices outside
primitives. It does not compare the sizes of the sides, so a ratio pair or a
pair whose devices differ in width passes when the centroids agree. It does
not check that the routes of the two sides match, which the pair's offset row
sees after extraction with wire resistance, nor where the dummies lie. A
rotated instance is compared in its own axes. Subcells are looked for only
in the folder of the file checked, and all files of one run share one Magic
session, so two files of one cell name from different folders cannot be
checked in one run.

12.4 Test layouts
~~~~~~~~~~~~~~~~~

The test layouts lie in ``tests/cases/layout``, each drawn by the script of
its name beside it, and ``layout.test`` checks each against the line it must
give. Their fingers are 0.5 um by 1 um on a 1.4 um pitch, bare diffusion and
poly labelled on each piece, inside tap alone, because the check reads
nothing else. The unit test also redraws them all and compares the files. The
table gives what each layout holds and what the check must say.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Layout
     - Drawing
     - Result
   * - ``pair_clean``
     - Pair ``ABBA`` between dummies, closed p+ tap ring
     - Pass, 0.00 nm
   * - ``ring_gap``
     - ``pair_clean`` with 0.3 um cut from the bottom side
     - Open on the bottom edge at x 3.0 to 3.3 um
   * - ``ring_wrong_tap``
     - ``pair_clean`` inside n+ tap
     - No p+ tap
   * - ``ring_outside_well``
     - pfet pair with its n+ tap outside the n-well
     - No n+ tap in the n-well
   * - ``tile_open``
     - Two tiles of a cell whose ring lacks its left side
     - The left tile fails, the right one passes
   * - ``pair_aabb``, ``pair_bbaa``
     - A left of B, and right of it
     - dx +2800 nm, and -2800 nm
   * - ``centroid_x_over``, ``centroid_y_over``
     - Centre B finger of 1.02 um between outer ones of 0.49 um, moved 10 nm
     - 5.10 nm in x, and in y
   * - ``centroid_x_under``, ``centroid_y_under``
     - Centre B finger of 0.98 um between outer ones of 0.51 um, moved 10 nm
     - Pass, 4.90 nm
   * - ``mirror_offset``
     - Mirror with its output left of its input
     - dx -2800 nm for ``output_1``
   * - ``mirror_worst_first``, ``mirror_worst_last``
     - Mirror with one finger of one output moved 5 nm
     - Pass, largest offset 2.50 nm on the moved output
   * - ``pair_no_side``
     - ``pair_clean`` and a finger without labels on its diffusion
     - Device on no side
   * - ``no_primitive``
     - Fingers of side A only
     - No primitive
   * - ``garbled``
     - ``pair_clean`` cut after two fifths of its file
     - Line 39 not read
   * - ``missing_cell``
     - No file
     - Cannot read

The test also holds a hand calculation of the centroids of ``pair_aabb``. The A
gates at x 1.4 and 2.8 um are centred at 1.65 and 3.05 um, so A's centroid is
(2.35, 0.5) um. The B gates at 4.2 and 5.6 um put B's at (5.15, 0.5) um,
2800 nm to the right. The test fails when the printed centroids differ from
these by more than 0.5 nm. Moving a finger of 1.02 um between two of 0.49 um
by 10 nm moves the side's centroid by 10 nm times 1.02 / 2.0, which is the
5.1 nm of the table.

12.5 Result on the primitives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make layout-check`` on the cells built from commit ``7c5d944`` passed all
38 cells, 101 primitive instances in all, tiles included. Every compared
side lies on its reference centroid to the printed 0.01 nm. Three cells have
nothing to compare, ``cascode_pfet_output``, ``cascode_pfet_range_odd`` and
the four tiles of ``cascode_pfet_row``, because each is one output without
its reference side. The whole run took 2.5 s, and the check took 0.16 s on
``cascode_pfet_medium``, the largest cell at 2997 um2.
