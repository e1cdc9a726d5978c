Design review
=============

The plan was reviewed once before any design work began. The reviewers had
only the request and the plan, and each of them searched the whole design for
one kind of failure. The plan was corrected after the review, and any later
change to the architecture gets the same review.

Each row below names a failing case the review found, its severity, the fix
that went into the plan, and the test or run that covers it. Most of the
covering tests belong to parts that are not built yet. At present the library
holds the row template, the first static cells (``itsal_inv_1``,
``itsal_tap_1``, ``itsal_tie_1`` and the static and transmission-gate
multiplexers)
with their characterised timing views, the fill cells and the routed block of
every cell, and these go through ``signoff run``. The source-coupled
multiplexers and buffer have one level of data pairs over switches driven by
static levels. They are drawn double height and pass the drawn checks, and
their specification rows run in ``signoff run`` on their extracted netlists
with one capacitor per load island. They also have timing views from the
project's own characterisation. The replica bias cell is drawn as well, and
the specification rows run on its extracted netlist (Source-coupled gates).
Where a row's test comes with a later part, the table says so.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The PMOS load on ``VBP`` behaves as a saturated current source, not as
       a resistor. I(0.1 V)/I(0.2 V) came out at 0.85 to 0.95 at 100 nA,
       where a resistor gives 0.5. With a single replica, a two-level
       multiplexer swung only 0.10 to 0.19 V at ss and −40 °C over 20 to
       500 nA. A ±5 % tail mismatch left 0.13 V or no swing at all, and at
       500 nA and 125 °C the loop saturated with ``VBP`` at 0 V.
     - high
     - The first fix made each load a ``VBP`` current source in parallel
       with a diode-connected clamp, had the replica copy the deepest
       half-circuit and gave every source-coupled cell two pair levels.
       ``VSW`` and the ``IREF`` range are set by simulation at both
       temperatures of the slow corner. The second review below (row 9) shows
       that the clamp alone cannot do this, and row 14 replaces the two pair
       levels with one.
     - Swing specification rows for every source-coupled cell at both ends of
       the ``IREF`` range, at −40 °C and 125 °C, with mismatch samples, and a
       bench of four chained ``itsal_bufscl_1`` stages. In place on the
       schematics with an ideal replica loop: the rows ``scl_swing_min`` and
       ``scl_swing_max`` of the bench ``scl_gate`` and the chain rows of
       ``scl_chain``, and the plain-load bench
       ``benches/scl_loads/plain.sp``. The least swing of the two-level
       multiplexer missed its bound, and row 15 covers the swing of the
       one-level gate. The same rows now run on the extracted gates and bias
       cell: outside ss, −40 °C the gates swing 172.8 to 248.9 mV (one
       sample above ``VSW_MAX``) and the chain 174.7 to 232.9 mV; at ss,
       −40 °C some samples leave the bias cell off its operating point.
       Both misses are listed in ``signoff/pending``.
   * - 2
     - The planned 7 ns per stage held for the rising output only. The
       falling output needed 15 to 40 ns into 5 fF at 100 nA, and its 20 to
       80 % slew of 64 to 225 ns lay far beyond a 1.5 ns slew axis. Closing
       the bias loop in the deck moved the fall from 40 ns to 16 ns.
     - high
     - Source-coupled pins get their own slew axis, taken from simulation.
       Characterisation uses the bias cell and the stripe capacitance of the
       block as its fixture, as ``signoff`` does. No delay is computed from
       ``VSW / I_SS``.
     - ``signoff`` ``arcs`` on every source-coupled cell, and the comparison
       table states the slew it used. In place: the data pins' slew axis is
       0.5 to 4 times the simulated output slew of a loaded
       ``itsal_bufscl_1`` (100 ns typical, 85 ns slow), and ``arcs`` passes
       for both multiplexers and the buffer at both corners.
   * - 3
     - The kit's LVS deck aligns and simplifies the netlists before the
       project can count devices. In deep mode, a mirrored inverter pair
       passed with "Netlists match" after the schematic had been flattened to
       4 devices. A source-coupled cell with one tail half promoted kept equal
       counts per cell, while after parallel merging its deep total (10) and
       flat total (9) differed.
     - high
     - ``lvs/itsal.lvs`` includes the kit deck with ``net_only`` and
       ``no_simplify``, counts on the raw netlists, and only then aligns,
       simplifies, flattens and compares.
     - Arrays in ``tests/cases/`` for a mirrored ``itsal_inv_1`` pair, in
       which the cell must be reported as vanished, and for a source-coupled
       multiplexer at an array end with one tail half promoted. Not in place
       yet, comes with the LVS promotion study.
   * - 4
     - Three ``signoff`` configurations could not share one block.
       ``routed`` stops on any master that its configuration does not list,
       two of the three lacked the tap cell that single-cell DRC and
       abutment need, and a fixture cell that is not listed never reaches the
       netlist.
     - high
     - A single configuration, ``signoff/itsal.toml``, which cells join in
       the order of the request. The block holds exactly the row cells it
       lists.
     - The whole ``signoff run signoff/itsal.toml`` in CI, on the one
       configuration. In place.
   * - 5
     - The CI budget did not close. About 6,500 transients for two corners,
       at 0.13 s for each static arc and 0.55 to 1 s for each source-coupled
       one, needed at least 73 minutes on 2 cores against a limit of 60.
     - high
     - The budget is a run count per family (2,800 static points, 1,000
       source-coupled points and 600 bisection steps). Source-coupled tables
       are 4 × 4, the constraint grid is 3 × 3 with at most eight steps, and
       each sweep runs inside one ngspice process.
     - The characteriser prints its run counts per family and corner.
       ``tests/test_char.py`` holds the static family to 2,800 runs and
       ``tests/test_char_scl.py`` the source-coupled family to 1,000 points
       over both corners (646 in use). The duration in the CI log is recorded
       with each landing.
   * - 6
     - ``signoff`` takes leakage as the whole static power of a cell with its
       fixture and removes the standing current from energy. A Liberty
       leakage without ``I_SS`` fails ``arcs``, and so does an energy window
       that keeps ``I_SS · VDD``, which is 8 fJ over 100 ns against about
       0.8 fJ of switching.
     - medium
     - Liberty uses the same definitions. The datasheet and the comparison
       table report ``I_SS`` and the current of the bias cell separately.
     - ``signoff`` ``arcs`` on the source-coupled cells, and
       ``tests/test_scl_char_second_opinion.py``, which holds the
       characterised leakage to VDD times ``I_SS``, the bias cell's own
       current and both mirror branches, and one energy to a separate
       transient. In place.
   * - 7
     - NWell and pSD ended at the side edges. A cell at the end of a row then
       left a shared-edge P+ source with 0 µm of NWell and pSD around it,
       where NW.c asks for 0.31 µm and pSD.c for 0.18 µm (SG13G2 Layout
       Rules), and a break edge with 0.21 µm. ``tapcell`` places no end cells
       unless told to.
     - medium
     - NWell and pSD overhang the side edges by exactly those enclosures
       (Row template), and the tap cell also ends every row.
     - ``signoff`` ``routed`` DRC on ``block/every_cell.v``, whose
       floorplan (``flow/every_cell.tcl``) puts ``itsal_mux2_sd_1`` and a
       flipped ``itsal_inv_1`` with their shared edges against row-end
       cells. ``tests/test_block.py`` holds the two placements. In place.
   * - 8
     - By default ORFS buffers every port with the only buffer in the
       Liberty, ``itsal_buf_1``. Each source-coupled output would gain a
       static buffer that reads its reduced swing as a constant, and the
       study blocks would differ in buffer count.
     - medium
     - ``DONT_BUFFER_PORTS=1``, every instance and net ``dont_touch``, and no
       repair step that adds cells.
     - ``tests/test_block.py`` requires the routed DEF to hold exactly the
       written instances plus taps, end cells and fill, and ``make block``
       stops when it does not. In place.

Second review
-------------

A second review of the source-coupled load and the replica bias found two more
cases, and a review of the rewritten source-coupled section found three more
(rows 11 to 13). The source-coupled gates now exist as schematics, and the
benches named in the last column cover each case on them.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 32 8 20 36

   * - Row
     - Failing case
     - Severity
     - Status
     - Rule for the part and covering bench
   * - 9
     - The diode clamp cannot hold a 0.20 V swing at both −40 °C and 125 °C.
       At fixed current the voltage of a MOS diode drops by about 1 mV/K, or
       about 165 mV over that range. A clamp sized at one temperature is
       therefore either off at the other or carries the whole tail.
     - high
     - Held. The clamp load is rejected, and the chosen load is a PMOS with
       its bulk on its drain.
     - The load must hold the stated swing at both temperatures, both
       ``IREF`` ends and under mismatch before any layout is drawn.
       ``benches/scl_loads/clamp.sp`` keeps the clamp as a failing case
       (``tests/test_scl_loads.py``), and the swing rows of ``scl_gate`` and
       ``scl_chain`` cover the chosen load on the drawn gates' extracted
       netlists at −40 °C and 125 °C (row 1).
   * - 10
     - The replica sets the load for half of the current that a real gate
       steers into it. The replica carries one tail half, while the
       conducting side of a gate carries the whole ``I_SS``. The replica node
       therefore reads ``VDD − VSW``, but the low output of a real gate falls
       below that.
     - high
     - Held. The bias cell's replica carries both tail halves, the switch and
       one data device fully on into one full load.
     - ``scl_replica_error_low`` and ``scl_replica_error_high`` (bench
       ``scl_gate``) read the low output of a real ``itsal_mux2scl_sd_1``
       driven by the bias cell, at both corners, both temperatures and both
       ``IREF`` ends with 30 samples, on the extracted gates and bias cell:
       −25.4 to 25.0 mV against −35 to 40 mV outside ss, −40 °C, but up to
       199.8 mV there, where 11 of 60 runs leave the bias cell off its
       operating point. The miss is listed in ``signoff/pending``.
   * - 11
     - A long, narrow PMOS held in triode by ``VBP`` acts as a resistor over
       only about 1.4:1 of current, and its low end needs ``VBP`` near 0 V.
     - high
     - Held, with a different end. In a whole gate the loop runs out of
       ``VBP`` at the high end of the current range: from 500 nA for a
       0.15/4 load and from 100 nA for a 0.15/20 load.
     - Rejected. ``benches/scl_loads/triode.sp`` and ``triode_long.sp``
       keep it as a failing case. The chosen bulk-drain load holds the swing
       rows of ``scl_gate`` at both ``IREF`` ends on the drawn gates'
       extracted netlists, apart from the 1.7 mV miss of row 1.
   * - 12
     - The symmetric load's diode is far below threshold at a 0.2 V swing,
       so it does not track ``VBP`` cold and limits the swing hot, and the
       replica node's resistance spreads too far for one compensation.
     - high
     - Held. An equal diode carries almost nothing and the load acts as the
       plain one. A diode widened to 20/0.20 takes all the current hot and
       pins ``VBP`` at VDD at 20 and 100 nA.
     - Rejected. ``benches/scl_loads/symmetric.sp`` and
       ``symmetric_wide.sp`` keep it as a failing case. ``scl_pm_vbn`` and
       ``scl_pm_vbp`` (bench ``scl_loop``) hold each bias loop to 60° at both
       corners, both temperatures, both ``IREF`` ends and 0 and 2 pF of
       stripe with the chosen bulk-drain load: least 80.7° and 65.1°, met on
       the extracted bias cell with the drawn gates' extracted netlists on its
       stripes.
   * - 13
     - The stack-headroom rule had no solution as written and tested the
       wrong devices. With both levels on, the upper and lower V_DS add up
       to the lower pair's V_GS less ``VSW``.
     - high
     - Held. Nominal devices keep 3 U_T at ss and 125 °C, but select-pair
       mismatch takes the select device to 2.03 U_T and the data device to
       2.96 U_T there, and further at tt and 125 °C.
     - Every conducting device keeps V_DS ≥ 3 U_T, the data device at the
       low output included. The row ``scl_headroom_select`` left with the
       move to the one-level gate (row 14), and the rows
       ``scl_headroom_tail`` and ``scl_headroom_data`` of ``scl_gate``
       remain and run on the extracted gates and bias cell: the tail keeps
       at least 4.05 U_T, and the data device 1.75 U_T at tt, 125 °C and
       100 nA, a miss listed in ``signoff/pending`` (row 14).

At the ss corner and 0.72 V, the bench ``benches/clamp_temperature.sp``
measures a source-gate voltage of 0.430, 0.461, 0.489 and 0.590 V at −40 °C
and 0.306, 0.355, 0.399 and 0.545 V at 125 °C for a candidate clamp
(W = 0.30 µm, L = 1.0 µm) at 20, 50, 100 and 500 nA. The voltage falls by 45
to 123 mV (0.27 to 0.75 mV/K) between the two temperatures, less than row 9
states, but the case holds, because at 0.20 V the clamp carries 2.0 pA at
−40 °C and 1.9 nA at 125 °C, far below the 20 nA end of the tail range, and a
clamp widened to carry the tail at 0.20 V at 125 °C would carry about a
thousandth of it at −40 °C.

Review of the one-level source-coupled section
----------------------------------------------

The two-level multiplexer of the gate study missed its headroom and swing
rows. Rows 14 to 17 came from two trial runs of the project's own rows on
copies of the schematics and from a fault planted in the project. The first
trial ran eight two-level sizings and the second twelve one-level sizings over
static-level select switches, each with 30 samples at both corners, at −40 °C
and 125 °C and at 100 nA and 500 nA. The two trials took 9,218 ngspice runs.
The plan was then rewritten around one level of data pairs, and a review of
the rewrite gave rows 18 to 22. That review backed each case with ngspice runs
on the kit's models and with the kit's DRC deck. Where a row's covering run
comes with a later part, the row says so.

.. list-table:: Findings of the review of the one-level section
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 14
     - A stack of two pair levels cannot keep 3 U_T on both pairs. Their
       V_DS add up to the lower pair's V_GS less ``VSW``, which must reach
       0.371 V at 125 °C at ``VSW_MIN``. The largest V_GS of an lv NMOS at
       tt, 125 °C and 100 nA is 0.318 V (W 0.30 µm, L 0.13 µm), and a longer
       channel lowers it (0.175 V at L 0.50 µm). The hv NMOS needs more than
       0.72 V at ss and −40 °C. Eight sizings missed the select row (0.31 to
       1.94 U_T) or the data row (1.65 to 2.86 U_T).
     - high
     - One level of source-coupled data pairs sits over switches whose gates
       take full-swing static levels. The control inputs (the select, the
       clock and the AND2's B input) are complementary static pairs. The
       two-level multiplexer is kept as a rejected case.
     - The rows ``scl_headroom_tail`` and ``scl_headroom_data`` of the bench
       ``scl_gate`` at both corners, at −40 °C and 125 °C, at both ends of
       the ``IREF`` range and with 30 samples. The sizing table that
       ``python -m itsal.scl.sizing`` writes keeps the two-level candidates
       with the figures that rejected them. The row ``scl_headroom_select``
       left, because no steering pair sits under the data pairs any more. On
       the extracted gates and bias cell the tail keeps at least 4.05 U_T.
       The data device keeps 1.75 U_T at tt, 125 °C and
       100 nA, because no sizing meets both the data row and the steering
       row at 125 °C, and that miss is listed in ``signoff/pending``.
   * - 15
     - A single swing window from −40 °C to 125 °C meets subthreshold tail
       mismatch at its worst in the cold. A one-level gate whose own tail
       drew 0.833 ``IREF`` (0.921 ``IREF`` in its twin) swung 154.5 mV at ss,
       −40 °C and 500 nA against a bound of 165 mV.
     - high
     - The tail and load areas are sized for the window at −40 °C, and the
       cell width follows from them.
     - The swing rows ``scl_swing_min`` and ``scl_swing_max`` at −40 °C with
       30 samples at both corners. The tail and load sizes come from the
       sizing table. With tail halves of 4.00/6.00 the least swing is
       168.1 mV (tt, −40 °C, 1 µA) with the ideal loop. Tail halves of
       4.00/8.00 failed LU.b in the floorplan sketch. On the extracted
       gates and bias cell the swing stays above 172.8 mV outside ss,
       −40 °C, where some samples leave the bias cell off its operating
       point; both that and one sample's 255.8 mV at ss, −40 °C, 1 µA are
       listed in ``signoff/pending``.
   * - 16
     - A diode-connected ``VBN`` reference sits at its own V_GS of 0.14 V,
       while the tail of a gate sits near 0.27 V at 125 °C and 100 nA.
       ``I_SS`` therefore ran from 0.76 to 1.43 ``IREF``, and from 0.76 to
       1.64 ``IREF`` at 50 nA and 1 µA.
     - high
     - The reference device of the bias cell carries ``IREF`` at the tail
       voltage of a gate.
     - ``scl_iss_low`` and ``scl_iss_high`` (bench ``scl_gate``) with the
       bias cell at every condition and sample, on the extracted gates and
       bias cell: 0.89 to 1.12 ``IREF`` outside ss, −40 °C, against 0.85 to
       1.15, and −0.92 to 18.1 ``IREF`` there, where some samples leave the
       bias cell off its operating point. The miss is listed in
       ``signoff/pending``.
   * - 17
     - A pending row can hide a regression. Halving the tail widths of
       ``itsal_bufscl_1`` moved the pending swing row from 140.9 to 88 mV and
       ``I_SS`` from 0.76 to 0.57 ``IREF``, and only one chain row caught it.
     - medium
     - A test holds the measured figure of every pending row against
       ``report.json``.
     - ``make held`` (``python -m itsal.scl.held``) runs after
       ``signoff run`` in ``make test`` and fails when the report of
       ``signoff`` shows a pending source-coupled figure worse than its row
       states. ``tests/test_held.py`` plants a report copy
       (``tests/cases/held/real_swing_88.json``) that must fail.
   * - 18
     - No load island fits in the P band of a single-height cell. The row
       above shares the VDD rail and its NWell reaches y = 3.47, so NW.b1
       keeps the top of an island below y = 1.67, while the P-band Activ
       starts at y = 2.20. The kit's DRC flagged NW.b1 on both trial
       geometries. A cell placed on a flipped copy of itself leaves 0.54 µm
       between islands.
     - high
     - The islands go in the lower half of a single-height cell, or the cell
       is double height (VSS, VDD, VSS) and is placed on OpenROAD's
       double-height rows. The choice is made from a drawn sketch that passes
       the kit's DRC among flipped and side neighbours.
     - The floorplan sketches and their run of the kit's DRC
       (``make floorplan`` and ``tests/test_floorplan.py``). Then ``drc`` and
       ``abutment`` on the drawn cells and ``routed`` on the block, which
       come with the layouts. The double-height sketch is clean in all three
       kit DRC runs at 69 sites, and the single-height sketch fails NW.c and
       NW.e, so the cells are double height. ``make double-height`` places the
       sketch on double-height rows in OpenROAD. The drawn
       ``itsal_mux2scl_sd_1``, ``itsal_mux2scl_db_1`` and ``itsal_bufscl_1``
       pass ``drc`` (between taps) and ``abutment`` in ``signoff run``, and
       ``tests/test_scl_layout.py`` holds their island clearances, which the
       kit's deck cannot see once a load's source is on VDD. The block flow
       makes double-height rows and places the three cells and the bias cell
       on them, and ``routed`` passes with 0 route violations.
   * - 19
     - ``VSW_MIN`` left out the input offset of the pair. A 0.50/0.13 pair
       with an offset of 21.6 mV (1 σ) steers 98.6 % of the tail at 0 σ and
       200 mV but 94.1 % at 3 σ, and 84.6 % at 3 σ and 150 mV (ss, 125 °C,
       100 nA). Thirty samples reach only about 2 σ.
     - high
     - ``VSW_MIN`` includes the 3 σ offset, and the steering row applies that
       offset as a fixed source in both signs.
     - The row ``scl_steering`` of ``benches/scl_steer.sp``, which applies a
       fixed 3 σ input offset of the data pair in both signs at 125 °C, at
       both corners and at both ``IREF`` ends. The 3.00/0.13 pair takes
       26.5 mV of offset, and its worst span is 161.8 mV (tt, 1 µA).
   * - 20
     - The kit's Magic extraction has no NWell-to-substrate capacitance. The
       6.5 fF of each island (6.18 × 1.62 µm) is therefore missing from the
       output nets, and adding it slowed transients at 100 nA by 30 to 58 %.
       ``arcs`` simulates the same netlist again and cannot see the gap.
     - medium
     - The source-coupled cells are signed off on the project's own extracted
       netlist, which adds one capacitor per island and is set through
       ``extracted``.
     - ``make extract`` writes the project's extracted netlist of each
       source-coupled cell, Magic's netlist with one capacitor per island
       (6.88 fF at 0.48 V of reverse bias, from the kit's NWell-to-substrate
       junction terms), and ``extracted`` sets it for ``signoff``.
       ``tests/test_scl_islands.py`` checks the capacitance against a
       calculation from the model card. ``tests/test_scl_island_delay.py``
       runs one ``itsal_bufscl_1`` with and without the capacitors at tt,
       125 °C and 100 nA: the islands add 11.70 ns (39 %) to the falling
       output, against 9.54 ns for a resistor load. The arc against a hand
       calculation comes with the source-coupled timing views.
   * - 21
     - The single device of the AND2 pulled ``Y_N`` low when B was 0, which
       gives Y = A | !B.
     - medium
     - The drain of that device is on ``Y``.
     - ``logic`` on ``itsal_and2scl_1``, which comes with that cell.
   * - 22
     - The bisection of the latch did not fit its budget line. Four 3 × 3
       setup and hold tables at eight steps make 288 steps per corner, and
       the pulse width adds at least 24, which gives 624 over both corners
       against 600.
     - medium
     - Each bisection takes seven steps, which gives 546 over both corners.
     - The run-count test of the characteriser holds the latch to 546 steps
       over both corners. It comes with the latch.
   * - 23
     - Select tables came from edges after a 0.6 µs hold, up to 20 % faster
       than a held select.
     - high
     - Each control edge starts from its own operating point.
     - ``tests/test_scl_select_hold.py`` at both corners.
   * - 24
     - The steering row holds only with both outputs held at VDD − VSW and
       the loads off. In a gate the span at 125 °C exceeds 165 mV.
     - medium
     - The design note and both rows state it.
     - No run, because only documents changed.
