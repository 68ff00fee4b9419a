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

This release of the guide covers the common-centroid pair and its tiling.
The multi-output mirror and the wide-swing cascode mirror are not built yet,
and their rows stay open in the pending list.

2 Common options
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
     - Fingers of device A, from 1 to 200
   * - ``-dummies``
     - Dummy fingers at each row end, from 1 to 8
   * - ``-ring``
     - ``1`` draws the guard ring (default), ``0`` leaves it to the caller

3 Common-centroid pair
----------------------

3.1 Options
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

3.2 Ports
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

3.3 Layout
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
from the pair's island, so a shorter spacing is a DRC error. The plan names
the poly spacing for this distance. A dummy gate 0.21 um from a pair gate
would have to share uncontacted diffusion with the pair's edge finger, which
would leave that finger without a source, so the diffusion spacing is the
exact rule that the layout can keep.

Device A's columns rise into a channel above each row and device B's fall
into a channel below it. Each channel holds a metal-2 drain bus and source
bus, and the gate fingers of that device join a poly strap in the channel.
Metal-1 verticals in the left margin carry A's gate, drain and source to the
top edge, and those in the right margin carry B's to the bottom edge. The
strap, bus and via count of A mirror those of B. In a two-row pattern such as
``ABBA/BAAB`` the whole cell maps onto itself when it is turned by 180
degrees and A and B are exchanged.

The guard ring is a continuous tap contacted to metal 1 all round, with the
cell edge at the ring's outer edge. Tiles step by the cell size less one ring
width, so the rings of neighbours lie on each other and the ring stays
closed. The tiled cell ``pair_nfet_tiled`` shows two small pairs abutted in
this way, with ports ``NET_1`` and ``NET_2`` and one ``body``.

4 Signed-off variants
---------------------

The variants are listed in ``cells/primitives.tcl``. The medium sizes are the
ones the core takes, the 1:4 NMOS beta-multiplier pair and the W/L 40 PMOS
mirror pair. Each size is held at the design current below, per side, both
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
   * - ``pair_nfet_tiled``
     - nfet
     - 1
     - 0.5
     - 2
     - 1
     - two ``ABBA`` tiles
     - 2 uA

The wide side of the 1:4 pair carries the core current of 10 uA and its unit
side a quarter of that, which is the current density of the wide device in
the core. At 40 uA on the wide side, a current it never carries in the core,
the 7.9 ohm that the source pin, its vias and its vertical add put the
offset near 400 uV.

5 Results
---------

The figures below come from ``signoff run signoff/primitives.toml`` at commit
``1abb556``, which ended in ``SIGNOFF OPEN`` with only the mirror and cascode
rows open. DRC (KLayout and Magic's full rules), LVS and extraction with wire
resistance passed for all seven cells, and the lock check passed. The table
gives the worst ``pair_offset`` of each size over the seven corners, against
the limit of 200 uV.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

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

6 Wire resistance case
----------------------

The offset row only sees layout when wire resistance is extracted, so the
configuration sets ``parasitics = "rc"``. The unit test ``r9.test`` draws
``pair_nfet_small`` with device A's source columns tapped to metal only at
their top end and runs the same pair bench at TT on it. At commit ``1abb556``
it gave 14.7 uV against 0.97 uV for the symmetric pair, and the test requires
the one-sided offset to exceed twice the symmetric one.
