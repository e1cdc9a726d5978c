Source-coupled floorplan
========================

The source-coupled cells are drawn double height. A cell spans two rows with
VSS at y = 0, VDD at y = 3.78 and VSS at y = 7.56, and its upper half is the
flipped lower half. Each half holds one load island in its P band and the
NMOS devices in its N band, so the two islands face each other across the
middle VDD rail, 1.8 µm apart. OpenROAD places such a cell on double-height
rows, which sit over an N row and the FS row above it.

Numbers are in µm, with y measured from the cell's bottom (VSS) edge. Every
figure on this page comes from ``make floorplan`` and ``make double-height``
on the commit that chose the one-level sizing (KLayout 0.30.8, OpenROAD 26Q2),
which also run in ``tests/test_floorplan.py``. The figures of the former
default tail are from commit 1ca5d56.

Candidates
----------

Each load is a PMOS whose bulk is tied to its own drain, so it sits in an
NWell island on its output net with an N+ tie. The island must keep 1.8 µm of
PWell (NW.b1) to every well of another net: the VDD NWell of the row above,
which comes down to y = 3.47, the side neighbours' wells, which reach 0.31
into the cell from y = 1.89, the other island, and the islands of a flipped
copy across VSS. Two floorplans were sketched with
``itsal/floorplan.py`` at the chosen sizing. The loads are W 2.0 and L 2.0,
and each tail half is W 4.0 and L 6.0 in four fingers of 1.0, which makes two
fingers in each N band of the double-height cell. The other NMOS devices are
stood in for by 0.50/0.13 placeholders.

.. list-table:: Floorplans at the chosen sizing
   :header-rows: 1

   * - Item
     - Single height
     - Double height
   * - Cell height
     - 3.78
     - 7.56
   * - Island (x by y)
     - 36.18 by 0.77
     - 6.12 by 1.77
   * - Island extent in y
     - 0.90 to 1.67
     - 1.11 to 2.88 and 4.68 to 6.45
   * - Largest load finger
     - 0.15
     - 1.15
   * - Load as drawn
     - 14 fingers of 0.15 (2.10)
     - 2 fingers of 1.00
   * - Cell width
     - 264 sites (126.72)
     - 69 sites (33.12)
   * - DRC, main deck front-end run
     - 6 (LU.b 6)
     - 0
   * - DRC, main deck back-end run
     - 0
     - 0
   * - DRC, maximal deck
     - 272 (NW.c 240, NW.e 32)
     - 0

Three runs of the kit's KLayout decks are made, without the density rules.
The kit's ``ihp-sg13g2.drc`` runs once in deep mode for the front end and once
flat for the back end, and ``rule_decks/sg13g2_maximal.drc`` runs flat. Each
runs on an array that holds the sketch with flipped copies of itself above
and below, the sketch again among rows of static cells, and
``itsal_tap_1``, ``itsal_inv_1`` and ``itsal_mux2_sd_1`` abutted at both sides
in N and FS rows.

The single-height island cannot hold a contact. A contact needs 0.30 of Activ
and NW.c another 0.31 of NWell on each side, which is 0.92, while the island
is 0.77 high. The sketch draws the contactable minimum, so each contact pad
breaks NW.c and each tie breaks NW.e. The island would also hold only
0.15-wide fingers, so a 2.0 load takes 14 of them and the cell is 264 sites
wide. At that width the front-end run also reports six LU.b errors.

The double-height floorplan is chosen. It is clean on every run, its loads
are the two-finger 2.00/2.00 devices of the simulations, and it is 69 sites
wide.

Cell width and LU.b
-------------------

The source-coupled cells carry no substrate tie of their own. Their ties are
in the ``itsal_tap_1`` cells beside them, and LU.b allows no more than 20
from N+ Activ to a tie. Each tail half runs in from a side edge (13.08 at the
chosen sizing) and sets the width of the double-height cell, so LU.b bounds
the tail's area. The double-height sketch was run at three tail sizes.

.. list-table:: Double-height width by tail size
   :header-rows: 1

   * - Tail half
     - Cell width
     - DRC, main deck front-end run
   * - W 2.0, L 4.0, two fingers (former default, commit 1ca5d56)
     - 34 sites (16.32)
     - 0
   * - W 4.0, L 6.0, four fingers (chosen)
     - 69 sites (33.12)
     - 0
   * - W 4.0, L 8.0, four fingers
     - 86 sites (41.28)
     - 8 (LU.b 8)

The back-end and maximal runs were clean at all three sizes. The L 8.0 tail
was rejected for its LU.b errors. No width between 69 and 86 sites was run,
so nothing wider than 69 sites has passed. Tail halves of L 7.0, for example,
would make the cell 77 sites (36.96) wide, and that width is untested.

Island height
-------------

The island's top is 0.9 below the middle rail, half of NW.b1. Its bottom is
set by the NMOS devices under it, because NW.d keeps N+ Activ 0.31 away from
the NWell. The NMOS Activ under the island stops at y = 0.80, which is the
0.50 width of the select switches, so the island starts at 1.11 and is 1.77
high. That takes the load in two fingers of 1.00. With NMOS Activ up to the
template's band top of 1.58 the island would be only 0.99 high and the load
six fingers of 0.335.

Note that the chosen data pairs have fingers of 1.0 in the schematic, which
would reach y = 1.30 and cannot go under the island. The sketch's placeholders are
0.50 wide. The drawn cells keep the fingers of 1.0 and put the data pairs
and the switch above the tail fingers, beside the island (Source-coupled
gates, Drawn cells), so nothing sits under the island.

Drawing numbers
---------------

The figures below are for the lower half of the 69-site sketch. The upper
half mirrors them about y = 3.78 (y becomes 7.56 − y).

.. list-table:: Double-height cell, lower half
   :header-rows: 1

   * - Item
     - x
     - y
   * - Tail half finger, source on the shared edge
     - 0 to 13.08 and 20.04 to 33.12
     - 0.30 to 1.30
   * - NMOS Activ under the island
     - 13.29 to 19.83
     - 0.30 to 0.80
   * - Other NMOS Activ
     - clear of the island by 0.31
     - 0.30 to 1.58
   * - Island NWell
     - 13.50 to 19.62
     - 1.11 to 2.88
   * - Load P+ Activ
     - 13.81 to 18.87
     - 1.42 to 2.42
   * - N+ tie
     - 19.08 to 19.38
     - 1.42 to 2.42
   * - pSD over the load
     - 13.63 to 19.05
     - 1.12 to 2.72
   * - ``VBN`` and ``VBP`` tracks
     - full width
     - 0.56 and 3.22 (7.00 and 4.34 in the upper half)

.. list-table:: Island clearances
   :header-rows: 1

   * - From the island to
     - Least
     - Rule
   * - a side edge, when the island reaches y = 1.89
     - 2.11
     - NW.b1 with the neighbours' 0.31 overhang
   * - the middle VDD rail's centre line
     - 0.90
     - NW.b1 to the other island
   * - N+ Activ, NMOS and tail
     - 0.31
     - NW.d
   * - its own P+ Activ, and the tie
     - 0.31, and 0.24
     - NW.c, NW.e

Note that the side clearance is 2.11, not 1.49. The neighbours' NWell
overhangs into this cell, so the 1.8 of NW.b1 is added to the overhang, not
taken from it. In the 69-site sketch the tail fingers set the island's x
start (13.39 at least) and the side wells do not.

The kit's deck connects source and drain through P+ Activ, channel included.
A load whose source is on VDD therefore puts its island on the VDD net, and
NW.b1 no longer sees the island beside the VDD wells or beside the other
island. The sketch leaves the load sources off the VDD rail for that reason,
and the test moves the islands 1.5 apart and requires NW.b1 to fire. The
drawn cells have their sources on VDD, so ``tests/test_scl_layout.py`` holds
their island clearances instead.

Double-height rows
------------------

``make double-height`` writes a LEF abstract of the sketch on the site
``itsal_site_double`` (0.48 by 7.56, CLASS CORE, SYMMETRY X Y) and runs
``flow/double_height.tcl`` in OpenROAD. The script reads the kit's technology
LEF from the ORFS platform under ``$FLOW_HOME``, the project's site and cell
LEF from ``build/lef``, and makes rows with
``initialize_floorplan -site itsal_site -additional_sites itsal_site_double``.
That gives eight single rows (R0 and MX in turn) and four double rows at
y = 0, 7.56, 15.12 and 22.68, each over an N row and the FS row above it.

.. list-table:: Placed double-height cells
   :header-rows: 1

   * - Instance
     - Start
     - Placed at
     - Orientation
     - Rails
   * - ``u_double0``
     - (2.00, 4.50)
     - (1.92, 0)
     - R0
     - VSS 0, VDD 3.78, VSS 7.56
   * - ``u_double1``
     - (20.00, 12.00)
     - (5.28, 7.56)
     - MX
     - VSS 7.56, VDD 11.34, VSS 15.12
   * - ``u_double2``
     - (5.00, 20.00)
     - (4.32, 15.12)
     - R0
     - VSS 15.12, VDD 18.90, VSS 22.68

``detailed_placement`` moved three copies from off-grid starts onto double
rows, beside two inverters, a multiplexer and two taps, and
``check_placement`` passed. The block flow (``flow/block.tcl``) makes its rows
the same way and fixes the drawn source-coupled cells and the bias cell on its
double rows (README, Block).
