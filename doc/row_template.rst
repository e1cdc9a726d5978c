Row template
============

Every ITSAL cell is drawn on one site and one row height. Rows alternate
between N and FS orientation and share their supply rails, so the NMOS devices
of two neighbouring rows face each other across a VSS rail and the PMOS devices
face each other across a VDD rail. All PMOS devices sit in one NWell that runs
along the top of the row. The two bias nets of the source-coupled cells,
``VBN`` and ``VBP``, have their own Metal2 tracks, so bias never enters a cell
on a supply rail.

Numbers are in µm, with y measured from the cell's bottom (VSS) edge. The
rule names refer to SG13G2 Layout Rules.

.. list-table:: Row template
   :header-rows: 1
   :widths: 16 20 46 18

   * - Key
     - Item
     - Value
     - Kit rule
   * - ``site``
     - Site
     - ``itsal_site``, 0.48 wide and 3.78 high, CLASS CORE
     -
   * - ``symmetry``
     - Symmetry and row flips
     - SYMMETRY Y, rows alternate N and FS and share their rails
     -
   * - ``cell_width``
     - Cell width
     - a whole number of sites
     -
   * - ``metal1_tracks``
     - Metal1 tracks
     - horizontal, pitch 0.42, offset 0
     -
   * - ``metal2_tracks``
     - Metal2 tracks
     - vertical, pitch 0.48, offset 0.24, one per site and never on a cell edge
     -
   * - ``metal3_tracks``
     - Metal3 tracks
     - horizontal, pitch 0.42, offset 0
     -
   * - ``metal4_tracks``
     - Metal4 tracks
     - vertical, pitch 0.48, offset 0.24
     -
   * - ``metal5_tracks``
     - Metal5 tracks
     - horizontal, pitch 0.42, offset 0
     -
   * - ``rails``
     - Supply rails
     - Metal1, 0.44 wide, VDD centred on the top edge and VSS on the bottom
       edge
     -
   * - ``bias_tracks``
     - Bias tracks
     - Metal2, 0.20 wide, ``VBN`` centred at y = 0.56 and ``VBP`` at y = 3.22
     - M2.e
   * - ``bias_keepout``
     - Bias keep-out bands
     - no other Metal2 within y = 0.25 to 0.87 (``VBN``) or y = 2.91 to 3.53
       (``VBP``)
     -
   * - ``nwell``
     - NWell
     - from y = 1.89 upwards, ending 0.31 beyond the top edge and both side
       edges
     - NW.c
   * - ``psd``
     - pSD
     - from y = 1.89 upwards, ending 0.18 beyond the top edge and both side
       edges
     - pSD.c
   * - ``n_band``
     - N band
     - all NMOS Activ within y = 0.30 to 1.58
     - NW.d, pSD.d, pSD.j
   * - ``p_band``
     - P band
     - all PMOS Activ within y = 2.20 to 3.48
     - NW.c, pSD.c, pSD.i
   * - ``via1_sites``
     - Via1 pin-access sites
     - x = 0.24 + 0.48 k, y = 1.26, 1.68, 2.10 or 2.52
     -
   * - ``pin_min_sites``
     - Via1 sites per signal pin
     - at least 2
     -

Signal pins are drawn on Metal1. The Via1 sites lie where a Metal2 track
crosses a Metal1 track in the middle of the row, and every signal pin must
cover the minimum number of them so that the router has a choice of access.

The bias tracks keep the M2.e space to the Via1 landings on the rails. In the
source-coupled cells and in ``itsal_sclbias_1`` they are full-width pins, so
abutted cells connect. Every other cell leaves the two keep-out bands free of
Metal2, and the block flow draws a continuous stripe of each bias net along
every row and straps the rows together on Metal4.

The pSD layer has a local opening for the NWell tie in ``itsal_tap_1`` and a
local patch for its substrate tie. No other cell changes the NWell or pSD
outline.

Edge rules
----------

Two cells can abut in any flip when both of the facing edges follow these
rules. The ``abutment`` check of ``signoff`` tests every pair. A diffusion-break
(``db``) cell has break edges only. A shared-diffusion (``sd``) cell has a
shared edge wherever its outer device is a supply source.

.. list-table:: Edge rules
   :header-rows: 1
   :widths: 16 20 46 18

   * - Key
     - Edge
     - Rule
     - Kit rule
   * - ``break_edge``
     - Left and right, break
     - Activ stays at least 0.21 from the edge. GatPoly, Cont and Metal1
       other than the rails stay at least 0.09 from it.
     - Act.b, Gat.b, Cnt.b, M1.b
   * - ``shared_edge``
     - Left and right, shared
     - Activ reaches the edge only as an NMOS source on VSS or a PMOS source
       on VDD. Its N strip covers at least y = 0.30 to 0.60 and its P strip
       at least y = 3.18 to 3.48. The Cont column lies 0.09 to 0.25 from the
       edge and the gate next to it starts at least 0.36 from the edge.
       Apart from that source, the rails, wells and implants, nothing of the
       cell lies within 0.55 of the edge. The source's Metal1 strap reaches
       no farther than 0.30 from the edge.
     - Act.b, Gat.b, Cnt.b, Cnt.f
   * - ``top_bottom``
     - Top and bottom
     - Activ stays inside the N and P bands, so no diffusion meets the row
       above or below.
     -
   * - ``row_ends``
     - Row ends
     - The NWell and pSD overhangs enclose a shared-edge source when the cell
       is the last in its row.
     - NW.c, pSD.c
   * - ``overlap``
     - Mirrored shared edges, study arrays only
     - The two cells overlap by exactly 0.34, so their Cont columns
       coincide. This placement is off the site grid.
     -

A break edge keeps half of the GatPoly, Cont and Metal1 spacing on each side,
so two break edges always abut cleanly. When two shared edges meet, their
diffusions merge into one region. A shared edge beside a break edge leaves
exactly the Act.b space between the two Activ shapes.

Double-height cells
-------------------

The source-coupled multiplexers and buffer span two rows, and the bias cell
``itsal_sclbias_1`` will too. Their prBoundary runs from y = 0 to 7.56, and their generators declare
``ROWS = 2`` beside ``EDGES``. A generator without ``ROWS`` draws a
single-height cell. The upper half is the lower half flipped about y = 3.78
(y becomes 7.56 − y), so the cell has three Metal1 rails of the usual width:
VSS on the bottom edge, VDD at y = 3.78 and VSS on the top edge. All three may
run past the side edges.

The side edges follow the edge rules above, mirrored into the upper half. The
N band of the upper half is y = 5.98 to 7.26, and a shared-edge source there
covers an N strip of y = 6.96 to 7.26. No P band reaches a side edge. The PMOS
loads sit in NWell islands in the middle of the cell, and every PMOS Activ
(Activ under pSD) must lie inside NWell.

NMOS Activ is not held to the N bands. It can sit anywhere between them, but it
must stay at least 0.30 from the top and bottom edges. Between y = 1.58 and
5.98 it must also stay at least 0.62 from both side edges, because the NWell
of a single-height neighbour reaches 0.31 into the cell there and NW.d asks
for another 0.31.

The bias tracks are drawn in both halves as full-width pins. Each one is a
Metal2 box and a Metal2 pin box from x = 0 to the cell width, 0.20 high, with
a Metal2 label of its net.

.. list-table:: Bias tracks of a double-height cell
   :header-rows: 1
   :widths: 20 20 30 30

   * - Net
     - Half
     - Centre
     - Keep-out band
   * - ``VBN``
     - lower
     - y = 0.56
     - y = 0.25 to 0.87
   * - ``VBP``
     - lower
     - y = 3.22
     - y = 2.91 to 3.53
   * - ``VBP``
     - upper
     - y = 4.34
     - y = 4.03 to 4.65
   * - ``VBN``
     - upper
     - y = 7.00
     - y = 6.69 to 7.31

Inside a keep-out band the cell has no Metal2 other than the track itself.
The kit asks only for 0.21 between Metal2 shapes, but the template reserves
the whole band. To check the side edges of a double-height cell from the
command line, you give the row count after the edge styles, for example
``python -m itsal.edges build/gds/itsal_bufscl_1.gds itsal_bufscl_1 shared
shared 2``.

Taps
----

Cells carry no ties. ``itsal_tap_1`` holds an NWell tie to VDD and a substrate
tie to VSS. The block flow places it with ``tapcell -distance 18``, because
LU.a and LU.b allow 20 µm from any source or drain to a tie, and it also places
it as the end cell of every row. When you run the single-cell DRC of
``signoff``, your cell is placed between taps.

Changed values
--------------

The numbers on this page are those of the plan (ITSAL architecture, section
Row template), and none has changed yet. When a DRC run forces a value to
change, the new value is recorded here together with that run.

Every number on this page comes from ``itsal/template.py``, and
``tests/test_template.py`` holds the two equal.
