Source-coupled gates
====================

The source-coupled cells steer a tail current ``I_SS`` through NMOS data pairs
in weak inversion into two PMOS loads, so each output swings between VDD and
VDD − VSW. The gate has one level of data pairs. Under them, NMOS switches
whose gates take full-swing static levels connect the tail to the selected
pair. The circuit was chosen in ngspice on the kit's models before any of it
is drawn. The sizing study judged each gate with an ideal replica loop; the
``signoff`` benches now bias every gate from the bias cell ``itsal_sclbias_1``,
which this note describes too.

Circuit
-------

``itsal_mux2scl_sd_1`` and ``itsal_mux2scl_db_1`` hold the same circuit, with
Y = S ? A1 : A0. S and S_N are complementary full-swing static inputs, each on
the gate of one switch. ``itsal_bufscl_1`` has one switch with its gate on VDD
and one data pair, so every source-coupled cell has the same stack and one
replica serves them all.

.. list-table:: Devices of ``itsal_mux2scl_sd_1``
   :header-rows: 1

   * - Devices
     - Role
     - Gate
     - W/L (µm)
     - Fingers
   * - MT0, MT1
     - tail, two halves
     - ``VBN``
     - 4.00/6.00 each
     - 4
   * - MS1, MS0
     - select switches
     - S, S_N
     - 0.50/0.13
     - 1
   * - MA1, MA1N, MA0, MA0N
     - data pairs
     - A1, A1_N, A0, A0_N
     - 3.00/0.13
     - 3
   * - MLY, MLYN
     - loads, bulk tied to the drain
     - ``VBP``
     - 2.00/2.00
     - 2

In ``itsal_bufscl_1`` the switch MS (0.50/0.13) has its gate on VDD.

The load is a PMOS whose bulk is tied to its own drain. As the output falls,
the source-to-bulk forward bias lowers the device's threshold, so its current
rises with V_SD almost as a resistor's does. A tail error therefore moves the
swing by about as much as it moves the current.

Floorplan and width
-------------------

Each load needs an NWell island on its own output net, 1.8 µm of PWell away
from every other well (NW.b1). No island fits in the P band of a single-height
cell, so the cells are drawn double height, with VSS, VDD and VSS rails, and
one island in each half's P band. Source-coupled floorplan gives both sketches
and their kit DRC runs. In the double-height sketch at the chosen sizes the
island is 6.12 by 1.77 µm and holds load fingers up to 1.15 µm wide, so each
load is two fingers of 1.00 µm. The cell is 69 sites (33.12 µm) wide and
7.56 µm high. The tail halves set that width. A tail of L 8.0 made the sketch
86 sites wide and failed LU.b, because the cells carry no tie of their own.

The plan puts an island at least 1.49 µm from the cell's side edges. The
side neighbours' NWell reaches 0.31 µm into the cell, and NW.b1 is counted
from that well's edge, so the sketch keeps 2.11 µm.

Drawn cells
~~~~~~~~~~~

``itsal/layout/scl.py`` draws all three cells on the floorplan of the sketch.
The lower half holds the S branch of the multiplexer (MS1, MA1 and MA1N) and
the island of Y; the upper half holds the S_N branch and the island of Y_N.
In ``itsal_bufscl_1`` the lower half holds the switch and the pair, and the
upper half only its tail fingers and the island of Y_N. Each tail half runs
in from a side edge with two fingers of 1.00/6.00 in each N band, its VSS
sources on the edge. The switch and the data strip sit above the left tail
fingers, in y 2.00 to 3.00, and the island sits between the two tails.

.. list-table:: Layout of the lower half
   :header-rows: 1

   * - Part
     - x (µm)
     - y (µm)
   * - tail fingers, sources on the side edges
     - 0 to 13.08 and 20.04 to 33.12 (``sd``)
     - 0.30 to 1.30
   * - select pin S, sites 1 and 2
     - 0.58 to 1.35
     - 1.58 to 1.89
   * - switch MS1
     - 1.48 to 2.29
     - 2.00 to 2.50
   * - data strip, MA1 then MA1N with shared sources
     - 4.50 to 7.86
     - 2.00 to 3.00
   * - data pins, sites 8 and 9 (A1) and 16 and 17 (A1_N)
     - 3.94 to 4.71 and 7.78 to 8.55
     - 1.58 to 1.89
   * - output pin Y, sites 27 and 28
     - 13.06 to 13.83
     - 2.00 to 2.21
   * - island of Y
     - 13.50 to 19.62 (``sd``)
     - 1.11 to 2.88

The middle VDD rail is Metal1 and the two ``VBP`` tracks beside it are
Metal2, so no metal can cross the middle of the cell. Three nets cross it on
GatPoly instead, each between a contact in either half: ``TAIL`` (the
switches' sources and the upper tail fingers' drains), and in each half the
drains of the data device whose output island is in the other half. A
crossing is 1.8 to 2.3 µm of poly at a few nanoamperes, so its resistance
does not matter. Inside each half ``TAIL`` runs on a Metal2 bar under the
core, 0.21 above ``VBN``, and the pair sources and the far-output drains on
two Metal2 bars over the data strip.

The tail gates end 0.18 µm above their Activ except at their contact pads,
and the input poly keeps Gat.b to them, so the joining bars of the data and
select gates lie at y 1.66 to 1.79 and their contacts sit beside the strip,
clear of the tail's pads. The core keeps the same x in both styles, so the
pins stay on the same Via1 sites.

.. list-table:: Cell widths
   :header-rows: 1

   * - Cell
     - Width
     - Area (µm²)
     - Set by
   * - ``itsal_mux2scl_sd_1``
     - 69 sites (33.12 µm)
     - 250.39
     - two tail halves of 13.08 µm, the island (6.12 µm) and NW.d to both
       tails: 33.04 µm
   * - ``itsal_mux2scl_db_1``
     - 70 sites (33.60 µm)
     - 254.02
     - the same with break edges: each tail starts 0.21 µm in and its first
       gate 0.55 µm in, so each tail half is 13.27 µm: 33.42 µm
   * - ``itsal_bufscl_1``
     - 69 sites (33.12 µm)
     - 250.39
     - as ``itsal_mux2scl_sd_1``; its upper half holds only tail and load

The sketch estimated 69 sites, and the ``sd`` cells are that wide. The ``db``
multiplexer is one site (0.48 µm, 1.4 %) wider, because its break edges cost
0.38 µm and the ``sd`` cell has only 0.08 µm to spare. The tail length sets
the width, not the islands or the core: the core needs about 9 µm of the
13 µm above each tail.

The kit's deck cannot check NW.b1 around an island once the load's source is
on VDD (Source-coupled floorplan), so ``tests/test_scl_layout.py`` holds every
island of a drawn cell 1.8 µm from the other island, 2.11 µm from the side
edges and 0.9 µm from the VSS edges, where a flipped copy faces it.

Island capacitance
~~~~~~~~~~~~~~~~~~

The kit's Magic extraction has no NWell-to-substrate capacitance, and each
island is an output net. ``make extract`` therefore writes the source-coupled
cells' netlists as Magic's netlist plus one capacitor from each island to
VSS (``python -m itsal.scl.islands``), and the cells sign off on those
netlists through ``extracted``. The kit has no plain NWell diode, so the
terms come from the NWell-to-substrate diode of its isolation box
(``doutcaparea_mod`` in the kit's ``diodes.lib``): 70.13 aF/µm² and
471.3 aF/µm at zero bias. They are graded to 0.48 V of reverse bias, the
slow corner's 0.72 V less ``VSW_MAX``, where the capacitance is greatest in
the operating range.

.. list-table:: Island of the drawn cells
   :header-rows: 1

   * - Item
     - Value
   * - drawn NWell
     - 6.12 by 1.77 µm, 10.83 µm², 15.78 µm of perimeter
   * - terms at 0.48 V
     - 0.0497 fF/µm² and 0.402 fF/µm
   * - capacitance
     - 6.88 fF (8.20 fF at zero bias)

``tests/test_scl_islands.py`` checks the 6.88 fF against a calculation from
the model card's numbers typed into the test. ``tests/test_scl_island_delay.py``
runs one ``itsal_bufscl_1`` on its extracted netlist with the bias cell's
schematic at tt, 125 °C and 100 nA, with and without its island capacitors.
The falling Y takes 41.71 ns with them and 30.01 ns without, so the islands
add 11.70 ns (39 %). A resistor load of VSW/I_SS (2.00 MΩ) would add
ln 2 · R · C = 9.54 ns. The simulation is 23 % slower because the bulk-drain
load conducts less than a resistor at small V_SD, and the test allows 30 %.

Bias and swing
--------------

Every ``signoff`` bench of the source-coupled gates now takes ``VBN`` and
``VBP`` from the bias cell ``itsal_sclbias_1`` (next section), with 2 pF of
stripe on each line. The cell holds a replica's output at ``VREF``, which a
bench sets at VDD − 0.20 V. The sizing study and its benches in
``benches/ideal`` still use the ideal loop that came before the bias cell: a
diode of the two tail halves for ``VBN`` and a controlled source that holds a
replica multiplexer's low output at VDD − 0.20 V.

.. list-table:: Operating window
   :header-rows: 1

   * - Figure
     - Value
   * - replica swing target
     - 200 mV
   * - ``VSW_MIN`` and ``VSW_MAX``
     - 165 mV and 240 mV
   * - ``IREF`` range
     - 100 nA to 1 µA (10:1)
   * - supply
     - 0.72 V at ss, 0.80 V at tt

``VSW_MIN`` must cover the data pair's 95 % steering span at 125 °C, which is
n·U_T·ln 19 plus the pair's input offset. Thirty samples reach only about two
standard deviations, so the bench ``scl_steer`` adds a fixed offset of three
standard deviations in both signs and takes the worse one. The kit gives each
lv NMOS a threshold mismatch of 3.9 mV·µm, so a 3.00/0.13 pair has an offset
of 8.83 mV (1 σ) and the bench adds 26.5 mV. ``scl_steer`` holds both outputs
at VDD − VSW with the loads off, so no drain moves while the pair steers. With
the bias cell the span is then 120.6 mV without the offset and 147.1 mV with it
at ss, 125 °C and 100 nA. The worst span is 161.4 mV at tt, 125 °C and 1 µA,
where the pair nears moderate inversion. The slope factor n is 1.19 at ss,
125 °C and 100 nA.

In a gate with its loads, the conducting data device's drain sits at the low
level and the other device's drain at VDD, and drain-induced barrier lowering
of the 0.13 µm data devices works against the steering. The span at 125 °C is
wider there and exceeds the 165 mV bound, so an input at ``VSW_MIN`` steers
less than 95 % of ``I_SS`` in a gate. The steering row is met only with both
outputs held.

Bias cell
---------

``itsal_sclbias_1`` takes the reference current ``IREF`` and a reference
voltage ``VREF`` at VDD − ``VSW``, and drives ``VBN`` and ``VBP``. Its
schematic is ``cells/itsal_sclbias_1/itsal_sclbias_1.cdl``. Its layout does
not exist yet, so every row below holds the schematic.

Why a VREF pin
~~~~~~~~~~~~~~

The swing target must not follow VDD, temperature or ``IREF``. ``IREF`` spans
10:1 by choice, so a resistor on a copy of it cannot make the target. A
divider of VDD makes it follow VDD: 0.80 V at tt against 0.72 V at ss, a ratio
of 1.111. The swings of the ideal-loop run spread from 16.0 % below to 14.5 %
above their 200 mV target (168.1 to 229.1 mV, samples at both corners). A
divider's target at 0.72 V would have to be at least 165/0.840 = 196.4 mV for
the least swing and at most 240/(1.111 × 1.145) = 188.6 mV for the greatest,
so no ratio fits.
This is arithmetic from that run's spread; no divider was simulated. The cell
therefore takes the target on a pin, as it takes ``IREF``, and the row
``plan:scl:bias_vref_pin`` in ``signoff/pending`` records that the block must
bring it in.

Circuit
~~~~~~~

.. list-table:: Devices (W/L in µm, lv devices unless marked hv)
   :header-rows: 1

   * - Part
     - Devices
     - Size
     - Role
   * - reference stack
     - MDI, MSI, MTI0, MTI1
     - 3.00/0.13 ng 3, 0.50/0.13, 4.00/6.00 ng 4 (two)
     - ``IREF`` flows through a copy of a gate's conducting path: data
       device and switch with their gates on VDD, both tail halves on
       ``VBN``. The reference tail therefore carries ``IREF`` at a gate's
       tail voltage.
   * - replica
     - MLR, MDR, MSR, MTR0, MTR1
     - load 2.00/2.00 ng 2, bulk on drain; the rest as the reference stack
     - one full load over the same conducting path, so it carries the whole
       ``I_SS``
   * - ``IREF`` node termination
     - MAR1, MAR2, MART, MARP1, MARP2
     - pair 0.30/4.00, tail 1.00/6.00, mirror 1.00/2.00
     - a pair whose output is its own input sets 1/gm to ``VREF`` at the
       ``IREF`` node, so that node is not a second integrator
   * - ``VBN`` integrator
     - MAN1, MAN2, MANT, MANP1, MANP2, MNO, MNQ, MNM, MNS
     - pair 0.30/4.00, tail 2.00/6.00, mirrors 2.00/1.00 into 0.50/1.00
     - compares the ``IREF`` node with ``VREF``; its two sides, each
       mirrored at a quarter, charge and discharge ``VBN``. ``VBN`` has no
       other DC path, so the loop settles only where the reference stack
       carries ``IREF``.
   * - ``VBP`` amplifier
     - MAP1, MAP2, MAPT, MAPP1, MAPP2
     - pair 0.15/8.00, tail 2.00/6.00 ng 2, mirror 2.00/4.00
     - holds the replica's output at ``VREF``; its output is ``VBP``
   * - start-up
     - MS3, MSP, MS2, MS1, MSL0 to MSL5
     - MS3 0.50/6.00, mirror 0.50/1.00 into 8.00/1.00 ng 2, MS1 0.15/1.00,
       six hv 0.15/10.00 in series
     - MS3 carries ``IREF``/16 whenever ``VBN`` is right, and its mirror
       holds SG at VDD so MS1 is off; with no current in MS3 the hv devices
       pull SG low and MS1 charges ``VBN``

Both amplifiers take their tails from ``VBN``, so their currents follow
``IREF`` and the loops' poles move together over the range. No capacitor is
drawn: ``VBN``'s own capacitance (the tails of the cell and of every gate, and
the stripe) is the ``VBN`` loop's dominant pole, and ``VBP``'s is the ``VBP``
loop's.

Layout of the bias cell
~~~~~~~~~~~~~~~~~~~~~~~

``itsal/layout/sclbias.py`` draws the cell double height on the template of
the gates, 304 sites (145.92 µm) wide and 1,103.2 µm² in area. It holds five
sections from left to right, and the long devices set its width: four tail
halves of 4.00/6.00 and 60 µm of thick-oxide gate in the start-up chain.

.. list-table:: Sections of ``itsal_sclbias_1``
   :header-rows: 1

   * - Section
     - Sites
     - Holds
   * - replica path
     - 70
     - MTR0, MTR1 at both ends, MSR, MDR and the load MLR in its island, drawn
       as the lower half of ``itsal_mux2scl_db_1`` with one data device
   * - substrate tie
     - 2
     - a tie to VSS in both N bands, for LU.b inside the cell
   * - CMOS section
     - 160
     - below the middle rail: MAP1, MAP2 under MAPP1, MAPP2 (interleaved),
       MAR1, MAR2 under MARP1, MARP2, MAN1, MAN2 under MANP1, MANP2, MNO and
       MNQ, and MNM, MNS; above it: the ``VBN``-gated fingers of MANT, MAPT
       and MART, then MS3, and MSP, MS2 and MS1 in their own NWell; three
       thick-oxide devices of the chain in each N band beside a second tie
   * - substrate tie
     - 2
     - as above
   * - reference path
     - 70
     - MTI0, MTI1, MSI and MDI; MDI's drain is the ``IREF`` pin

The CMOS section's nets are routed by ``itsal/layout/route.py``. Each
terminal climbs on Metal1 to a Metal2 track, or to a Metal3 track over a
Via1 and Via2 stack on a 0.72 µm Metal2 pad, in its own half of the cell. A
net takes the first free track that keeps M1.b, M2.b and M3.b to every other
net, and the generator takes the first of a fixed list of routing orders
that routes every net. Four nets cross the middle rail on GatPoly in gaps of
the lower PMOS row (SP, SR and SN to their tails above, and the chain's SL2).
Each PMOS strip moves right until its terminals keep 0.50 µm from those of
the NMOS under it, so that no climb crosses another net's terminal. The
thick-oxide chain keeps its ThickGateOx 0.43 µm from the VSS edges, half of
TGO.e, because a flipped copy of the cell brings its own chain. The cell uses
Metal3 inside, which its LEF marks as obstruction.

The replica's island has no label, because REP is no port. ``itsal.scl.islands``
names it from the bulk of the one PMOS whose bulk is neither VDD nor
another island's net, and gives it 6.88 fF like the gates' islands. The
VDD NWells of the CMOS section carry no island capacitor.

Stripe capacitance
~~~~~~~~~~~~~~~~~~

The stated range is 0 to 2 pF on each of ``VBN`` and ``VBP``, besides the
pins of the gates in the bench (one of each source-coupled cell). A bias
track is Metal2, 0.20 µm wide. The kit's Magic extraction gives Metal2
18.18 aF/µm² to substrate and 34.80 aF/µm per edge, 73 aF/µm for the track;
with Metal1 below and the Metal2 beside it, this note takes 0.2 fF/µm as the
upper bound. 2 pF is then 10 mm of stripe per net, for example 50 rows of
200 µm. The rows ``scl_pm_vbn``, ``scl_pm_vbp``, ``scl_settle_vbn`` and
``scl_settle_vbp`` run at 0 and 2 pF.

Loop measurement
~~~~~~~~~~~~~~~~

Both loops close inside the cell, so ``scl_loop`` measures each from the
closed loop. An ``IREF`` signal sums with the reference stack's current at
the ``IREF`` node, so a copy of the reference stack on ``VBN`` with its drain
held at ``VREF`` carries T/(1 + T) of it, where T is the ``VBN`` loop's gain;
the bench takes T = H/(1 − H) and reads the phase where \|T\| = 1. A
``VREF`` signal reaches the replica's output through the ``VBP`` loop as
T/(1 + T) in the same way. For the ``VBP`` loop this holds only as far as the
``VBP`` amplifier passes both its inputs alike: its mirror pole sits on the
replica's side alone. The step overshoot below checks it at the least margin.

Results
~~~~~~~

These rows run on the extracted netlists of the bias cell and of the gates
on its stripes. The figures come from the ``signoff run`` of the commit that
draws the bias cell; ``tests/cases/held/real.json`` keeps that run's figures.

.. list-table:: Bias cell rows
   :header-rows: 1

   * - Row
     - Bench
     - Bound
     - At 100 nA
     - At 1 µA
     - Status
   * - ``scl_pm_vbn``
     - ``scl_loop``
     - ≥ 60°
     - 80.7 to 89.3°
     - 85.2 to 88.2°
     - met
   * - ``scl_pm_vbp``
     - ``scl_loop``
     - ≥ 60°
     - 67.2 to 87.4°
     - 65.1 to 98.2°
     - met
   * - ``scl_settle_vbn``
     - ``scl_loop``
     - ≤ 100 µs after a 20 % ``IREF`` step
     - 1.42 to 12.4 µs
     - 0.67 to 4.25 µs
     - met
   * - ``scl_settle_vbp``
     - ``scl_loop``
     - ≤ 100 µs
     - 1.08 to 17.8 µs
     - 0.55 to 6.16 µs
     - met
   * - ``scl_replica_error_low``, ``scl_replica_error_high``
     - ``scl_gate``
     - −35 to 40 mV
     - −22.8 to 199.8 mV
     - −30.1 to 199.5 mV
     - missed at ss, −40 °C
   * - ``scl_bias_current``
     - ``scl_gate``
     - ≤ 2 ``IREF``
     - 1.73 to 1.94
     - 1.69 to 1.74
     - met
   * - ``scl_start_current``
     - ``scl_start``
     - ≤ 1 %
     - see below
     - see below
     - one run gives no value
   * - ``scl_start_low``
     - ``scl_start``
     - ≤ 1 mV
     - see below
     - see below
     - one run gives no value
   * - ``scl_start_time``
     - ``scl_start``
     - ≤ 500 µs
     - see below
     - see below
     - one run gives no value
   * - ``scl_one_solution``
     - ``scl_start``
     - ≤ 1 %
     - see below
     - see below
     - one run gives no value

The least ``VBN`` margin is 80.7° at tt, −40 °C, 100 nA with no stripe; the
least ``VBP`` margin is 65.1° at ss, −40 °C, 1 µA with no stripe. The bias
cell draws 1.69 to 1.94 ``IREF`` from VDD besides ``IREF`` itself. The start-up
bench gives no value at ss, 125 °C, 1 µA, where its measure ``t_lo`` finds
nothing, so its four rows stand open in ``signoff/pending``.

At ss and −40 °C the extracted cell fails in some mismatch samples: 11 of 60
``scl_gate`` runs there leave a gate's low output at VDD (replica error up to
199.8 mV), ``I_SS`` reaches −0.92 to 18.1 ``IREF`` in others, and 23 of 60
``scl_chain`` runs there never switch the fourth stage. Outside ss, −40 °C
the replica error stays within −25.4 to 25.0 mV and ``I_SS`` within 0.89 to
1.12 ``IREF``. These rows are listed in ``signoff/pending`` with their
figures.

Runs on copies of the failing decks (not committed) show the cause. In
every failing run at ss, −40 °C the operating point came from the transient
fallback, and the cell sat in a starved state with ``VBN`` at 0.10 V and every
branch at 10 to 100 pA. There the start-up mirror MS2, 16 times MS3's 11 pA,
beats the hv chain's 170 pA, so SG goes high and MS1 lets go of ``VBN`` long
before its operating point; ``VBN`` then creeps up for milliseconds, past the
bench's 2 ms fallback. The start-up bench's miss at ss, 125 °C, 1 µA is the
same weakness: SG reaches 0.70 V within 4 µs while ``VBN`` is still at
13 mV. A mirror of twice its diode (candidate v9) starts the cell at ss,
125 °C and cleared the failing gate runs of that diagnosis, but in a full
run on the extracted cells 15 chain runs and one gate run still gave no
value, and at tt, 125 °C, 100 nA the hv chain beats the weaker mirror (bias
current 2.33 ``IREF``). The start-up needs a new balance between its mirror
and the chain over temperature.

The same state stops the nominal cell as well. In the ``logic`` check of
``signoff``, which starts each source-coupled multiplexer with the bias
fixture from its own DC solution, the bias cell sat at ``VBN`` = 0.046 V at
ss, 0.72 V, −40 °C, both outputs stayed at VDD, and the start-up did not
free it within the check's 20 µs. The characteriser's operating points at the
same corner, and those of ``arcs``, found the working point (``VBN`` at
0.254 V, ``I_SS`` at 0.97 ``IREF``), so the cell has two DC solutions there
and the start-up leaves the starved one far too slowly. The same two
solutions are likely behind a note of ``arcs``, which left the leakage of
``itsal_mux2scl_db_1`` and ``itsal_bufscl_1`` uncompared because its DC
operating points lost their states.

``scl_start`` feeds ``IREF`` from a PMOS mirror at VDD, as a block's reference
delivers it, so the ``IREF`` node cannot rise above VDD. It starts the cell
once from every node at VDD and once from every node at 0 V, and compares
both ends with the operating point after it has been held for the same time.
It then sweeps VDD from 0 V up to the corner's supply and back, and ``IREF``
from 0 up and back, and takes the largest difference of a tail copy's current
between the two directions, over VDD from 0.9 of the supply and ``IREF`` from
100 nA (``scl_one_solution``), and over the whole sweeps (the stretch row
``scl_one_solution_whole_sweep``). Inside the operating range the two
directions agree within 0.0047 % of ``IREF``. Over the whole sweeps they
differ by 95.7 % at ss, −40 °C, 100 nA: below the operating range, at a low
VDD where MS1 cannot yet turn on, the cell holds either state. That row is
printed and gates nothing.

Every bench's ``.control`` block sets ``optran 1 1 1 1u 2m 0``: where
Newton's iterations, gmin stepping and source stepping all fail, ngspice finds
the operating point by a transient of 2 ms, ten times the slowest start that
``scl_start`` measured. Many runs with mismatch need it. With 300 µs some of
these transients had not settled: the DC sweeps of ``scl_start`` then differed
by 93.8 % at ss, −40 °C, 1 µA, and a second-opinion run landed at 2.5 nA of
``I_SS``. With the ideal ``IREF`` source of the first drafts that transient
drove the ``IREF`` node far above VDD and failed, so every bench now takes
``IREF`` from the PMOS mirror and measures it where it enters the cell.

Rejected bias candidates
~~~~~~~~~~~~~~~~~~~~~~~~

Each is kept in ``benches/bias_candidates``. ``make scl-bias-candidates``
(``python -m itsal.scl.bias_candidates``, 288 ngspice runs, not in CI) runs every candidate and the chosen cell on ``scl_loop``,
``scl_start`` and ``scl_gate`` on nominal devices, and writes the Bias cell
candidates table (``doc/study/scl_bias_candidates.rst``); every rejected
candidate there misses a bound or fails runs. The reasons below were first
found with exploratory runs at single conditions, several with an ideal
``IREF`` source; the table holds each candidate's figures on the committed
benches.

.. list-table:: Rejected candidates
   :header-rows: 1

   * - Candidate
     - What it was
     - Why it was rejected
   * - v1
     - amplifier with a mirror load driving a PMOS into a ``VBN`` diode,
       1 pF from the ``IREF`` node to the amplifier's output
     - the ``VBN`` loop's gain crossed 1 near 1.6 MHz with its phase past
       −180° (tt, −40 °C, 100 nA, 1 pF): the capacitor's feed-forward turns
       the loop round above gm/C of the amplifier
   * - v2
     - one side of a pair mirrored into a ``VBN`` diode, 2 pF on the
       ``IREF`` node
     - the pair's tail on ``VBN`` makes a local loop of gain near 1 with the
       diode; margins of −23 to 17°
   * - v3
     - v1 with a short ``VBN`` diode, 2 to 4 pF and a 1 to 4 MΩ series
       resistor
     - margins of −158 to 135° with crossings of 0.2 to 10 MHz
   * - v5
     - the chosen loops, start-up by one hv 0.15/10 from VDD to ``VBN``
       with its gate on the ``IREF`` node
     - it leaks 3.6 nA into ``VBN`` at tt, 125 °C, more than the integrator
       sinks at 100 nA: ``I_SS`` 1.077 ``IREF``
   * - v6
     - v5 with two such devices in series
     - with ``IREF`` from a PMOS mirror the ``IREF`` node stops at VDD and
       the cell does not start: 57 pA in the tail copy after 2 ms at ss,
       −40 °C, 100 nA
   * - v7
     - an hv device on VDD under the integrator's tail, no start-up branch
     - a second operating point with ``VBN`` at 3 to 15 mV at −40 °C
   * - v8
     - start-up sensing the integrator's ``VREF`` side (MS2 four times its
       diode, two hv devices)
     - at tt, 125 °C, 100 nA the hv devices beat MS2, MS1 conducts, the bias
       current reaches 2.18 ``IREF`` and the ``VBN`` margin 22° with no
       stripe; with MS2 at one time and four hv devices SG sat at 0.57 V,
       the margin fell to −50° and the current rose to 2.26 ``IREF``
   * - v9
     - the chosen cell with its start-up mirror MS2 at twice its diode
       (1.00/1.00) instead of 16 times, tried after the drawn cell failed at
       ss, −40 °C
     - on the extracted cell it starts at ss, 125 °C, 1 µA, but at tt,
       125 °C, 100 nA the hv devices beat MS2, MS1 conducts, and the bias
       current reaches 2.33 ``IREF``; 15 ``scl_chain`` runs and one
       ``scl_gate`` run still give no value

Results
-------

Every row below runs on the extracted netlists of the gates, with their
island capacitors, and of the bias cell that drives ``VBN`` and ``VBP``, at
both locked corners, at −40 °C and 125 °C, at 100 nA and 1 µA, with 30
mismatch samples at each condition. The steering row runs at 125 °C on
nominal devices with its fixed offset. Source-coupled specification table
lists each row's least and greatest value at every condition. The figures
here come from the ``signoff run`` of the commit that draws the bias cell;
``tests/cases/held/real.json`` keeps its figures. The table gives each row's
range outside ss, −40 °C, where the bias cell fails in some samples (Bias
cell, Results).

.. list-table:: Specification rows on the extracted cells, outside ss, −40 °C
   :header-rows: 1

   * - Row
     - Bench
     - Bound
     - At 100 nA
     - At 1 µA
     - Status
   * - ``scl_swing_min``, ``scl_swing_max``
     - ``scl_gate``
     - 165 to 240 mV
     - 172.8 to 244.4 mV
     - 175.7 to 248.9 mV
     - greatest swing missed
   * - ``scl_headroom_tail``
     - ``scl_gate``
     - ≥ 3 U_T
     - ≥ 7.82 U_T
     - ≥ 4.91 U_T
     - met
   * - ``scl_headroom_data``
     - ``scl_gate``
     - ≥ 3 U_T
     - ≥ 1.75 U_T
     - ≥ 3.85 U_T
     - missed at 125 °C
   * - ``scl_iss_low``, ``scl_iss_high``
     - ``scl_gate``
     - 0.85 to 1.15 ``IREF``
     - 0.894 to 1.101
     - 0.892 to 1.117
     - met outside ss, −40 °C
   * - ``scl_steering``
     - ``scl_steer``, both outputs held at VDD − VSW, loads off
     - ≤ 165 mV at 125 °C
     - ≤ 150.9 mV
     - ≤ 161.4 mV
     - met with both outputs held; not met in a gate with its loads
   * - ``scl_chain_swing_min``, ``scl_chain_swing_max``
     - ``scl_chain``
     - 165 to 240 mV
     - 174.7 to 221.5 mV
     - 177.2 to 232.9 mV
     - met outside ss, −40 °C
   * - ``scl_stage_delay``
     - ``scl_chain``
     - ≤ 100 ns
     - 39.4 to 54.2 ns
     - 4.54 to 6.14 ns
     - met outside ss, −40 °C
   * - ``scl_stage_energy``
     - ``scl_chain``
     - ≤ 10 fJ
     - 3.11 to 4.14 fJ
     - 3.48 to 4.64 fJ
     - met outside ss, −40 °C

``IREF`` in these rows is the current that enters the bias cell's ``IREF``
pin, measured there, because the benches' PMOS mirror delivers 0.95 to 1.0 of
its nominal value. With the bias cell in place of the bench's diode, ``I_SS``
stays within 0.892 to 1.117 ``IREF`` outside ss, −40 °C, against 0.819 to
1.480 with the diode. The spread that is left is the mismatch between
a gate's tail and the bias cell's reference tail.

The bias cell's own replica and reference tails add their mismatch to each
gate's, so the swing spreads wider than with the ideal loop. One mismatch
sample (22) swings 241.4 to 255.8 mV at four conditions, above ``VSW_MAX``;
the nominal swing is 201.6 mV. The extracted netlists hold each finger as its
own device, so every finger draws its own mismatch, and with a spread of 12
to 13 mV (1 σ) 240 samples reach 3 σ. On the gates' schematics with the
schematic bias cell the window held with 0.8 and 1.4 mV to spare. The sizing
study's lever is the load's area: a 4.00/2.00 load lifted the least swing by
about 10 mV with the ideal loop, at a longer stage delay and a wider island.

The islands and the wiring slow the chain: the stage delay at 100 nA is
39.4 to 54.2 ns on the extracted cells against 23.3 to 35.8 ns on the
schematics, and the energy per stage grows with it.

The chain bench drives four ``itsal_bufscl_1`` stages from an ideal source and
loads the fourth with a fifth stage and every output with 2 fF of wire. A
stage's delay is the mean of stages 2 to 4 on the slower edge, and its energy is
VDD times one stage's measured ``I_SS`` times that delay.

The select switches need no headroom row, because no steering pair sits under
the data pairs any more. A switch takes its drop out of the tail's V_DS, so
``scl_headroom_tail`` covers it. The loads need no row either, because each
conducting load's V_SD is the swing.

Data headroom at 125 °C
~~~~~~~~~~~~~~~~~~~~~~~

The conducting data device's V_DS at the low output is its own V_GS less the
swing. A wider pair lowers that V_GS by n·U_T per e-fold of width, while a
narrower pair has more offset and misses the steering row. No candidate of
the sizing study meets both rows at 125 °C. Pairs of 0.50/0.13 keep the data
V_DS but need a span of more than 200 mV with their offset, and pairs of
2.50/0.13 or wider meet the steering row but leave the data device near 2 U_T
at tt, 125 °C and 100 nA. The chosen 3.00/0.13 pair keeps the steering row and
missed the data row by 0.93 U_T with the bench's diode (2.07 U_T), whose tail
drew up to 1.48 ``IREF`` at 125 °C. The bias cell holds ``I_SS`` near ``IREF``
there, which lowers the data device's V_GS, and the miss grew to 1.35 U_T on
the schematic (1.65 U_T at tt, 125 °C, 100 nA, sample 23). On the extracted
cells it is 1.25 U_T (1.75 U_T at the same condition, sample 22). The miss is listed in
``signoff/pending``.

Sizing study
------------

``python -m itsal.scl.sizing`` (``make scl-sizing``) runs every candidate
sizing through the same three benches with 30 mismatch samples at every
condition, and writes Source-coupled sizing. Every rejected candidate stays in
that table with the figures that rejected it. The two-level multiplexer stays
there as two candidates whose select pair takes the data swing. It missed the
data headroom and the swing rows, as the plan's review found. Each deck of the
load study below also holds the two-level gate.

The table shows the trade at 125 °C. With tail halves of 4.00/4.00 the width
of the data pair moves the data row and the steering row in opposite
directions.

.. list-table:: Data pair width against the 125 °C rows (tail 4.00/4.00)
   :header-rows: 1

   * - Data pair
     - Least data V_DS
     - Steering span with the offset
   * - 0.50/0.13
     - 3.49 U_T
     - 214.8 mV
   * - 1.00/0.13
     - 2.90 U_T
     - 186.7 mV
   * - 2.00/0.13
     - 2.39 U_T
     - 169.2 mV
   * - 3.00/0.13
     - 2.12 U_T
     - 161.9 mV

A wider switch (1.00/0.13) and a lower range (70 nA to 700 nA) leave the data
device at 2.40 and 2.15 U_T. A higher range (150 nA to 1.5 µA) lifts it to
2.35 U_T but drops the least swing to 160.2 mV and the tail to 3.29 U_T.

The least swing at −40 °C follows the tail's area. It is 153.8 mV with tail
halves of 2.00/4.00, 161.8 mV at 4.00/4.00, 168.1 mV at 4.00/6.00 and
171.6 mV at 4.00/8.00. A load of 4.00/2.00 lifts it to 178.3 mV, but the
stage delay at 100 nA grows to 44.6 ns. Tail halves of 4.00/8.00 make the
floorplan sketch 86 sites wide, and that sketch fails LU.b, so the chosen
tail is 4.00/6.00 at 69 sites.

Rejected loads
--------------

The load was chosen on the two-level multiplexer, before the gate moved to one
pair level. ``python -m itsal.scl.loads`` runs each load in the same whole multiplexer with
the replica loop at ss 0.72 V at −40 °C and 125 °C and at tt 0.80 V at 25 °C, at
20 nA, 100 nA, 500 nA and 1 µA, with the gate's tail 5 % weak and 5 % strong
against the replica. ``doc/study/scl_loads.rst`` holds every figure of that
run (288 ngspice runs). The swing target is 200 mV.

.. list-table:: Loads in a whole gate, tail ±5 %
   :header-rows: 1

   * - Load
     - Conditions inside 165 to 240 mV
     - Swing seen (mV)
     - Why it is rejected
   * - PMOS current source on ``VBP`` (2/4)
     - 0 of 12
     - 58.0 to 560.3
     - saturated, so a 5 % tail error collapses or more than doubles the swing
   * - current source with a diode clamp (0.3/1.0)
     - 0 of 12
     - 58.0 to 437.8
     - the clamp carries nothing at −40 °C and cannot bound the swing at 125 °C
   * - long, narrow triode PMOS (0.15/4 and 0.15/20)
     - 1 of 12 each
     - 0.0 to 532.3
     - the loop runs out of ``VBP`` at 500 nA (0.15/4) and from 100 nA (0.15/20)
   * - symmetric load (2/4 beside an equal diode)
     - 1 of 12
     - 58.1 to 410.4
     - the equal diode carries almost nothing, so the load acts as the plain one
   * - symmetric load with a 20/0.20 diode
     - 5 of 12
     - 61.6 to 330.7
     - the diode takes all the current hot and pins ``VBP`` at VDD at 20 and 100 nA
   * - bulk-drain PMOS (2/4), chosen
     - 12 of 12
     - 176.6 to 223.0
     -
   * - single-level multiplexer
     - 12 of 12
     - 177.4 to 222.4
     - draws 2.6 to 4.9 times ``IREF`` and its steering device keeps only 1.5 U_T

In that run the triode load runs out of ``VBP`` at the high end of the current
range, not at the low end as the plan's table states. The plain load's ``VBP``
does not reach 0 V at 500 nA and 125 °C in the whole gate (0.238 V), where the
first review saw it saturate with a smaller load.

The single-level multiplexer gives each data pair its own tail. A steering pair
on S and S_N sends a copy of ``IREF`` through a PMOS mirror into one tail's
gate, so it needs no third bias net. It swings as well as the chosen gate and
its tail keeps more V_DS, but the mirror and the tail diodes draw 2.6 to 4.9
times ``IREF`` and the select acts through a slow gate node, whose delay was not
simulated.

Every load bench sets ``VBP`` from the replica at each temperature, so the load
whose gate bias the replica sets per temperature is covered by each row above.

Run counts
----------

.. list-table:: Simulations per run
   :header-rows: 1

   * - Bench
     - Runs
     - Where
   * - ``scl_gate``
     - 248
     - every ``signoff run``
   * - ``scl_chain``
     - 240
     - every ``signoff run``
   * - ``scl_loop``
     - 16
     - every ``signoff run``
   * - ``scl_start``
     - 8
     - every ``signoff run``
   * - ``scl_steer``
     - 4
     - every ``signoff run``
   * - ``benches/scl_loads``
     - 288
     - ``python -m itsal.scl.loads``, not in CI
   * - sizing study
     - 8,228
     - ``python -m itsal.scl.sizing``, not in CI
   * - ``tests/test_scl_second_opinion.py``
     - 9
     - ``make test``
   * - ``tests/test_scl_sizing.py``
     - 1
     - ``make test``
   * - ``tests/test_scl_bias_second_opinion.py``
     - 9
     - ``make test``
   * - ``tests/test_scl_island_delay.py``
     - 2
     - ``make test``
   * - ``tests/test_scl_select_hold.py``
     - 8
     - ``make test``
   * - characterisation (``itsal.char``)
     - 323 a corner
     - ``make liberty``

The five ``signoff`` benches, 516 runs, took 214 s of the ``spec`` check in the
clean-clone ``.ci/run`` of commit fbf9c70 on 8 cores; that whole run took
357 s and 36 CPU-minutes, within the 60 minutes on 2 cores of the plan's
budget. On the drawn gates' extracted netlists the same runs took 321 s of
the ``spec`` check in the clean-clone ``.ci/run`` of commit edcc5bc, whose
whole run took 465 s on 8 cores. The three benches of the ideal loop took 90 s of it at commit 82bd9cb.
The sizing study took 1,011 s on 8 cores. ``tests/test_scl_summary.py`` holds the ``signoff`` benches to 1,000
runs per ``signoff run``.

Second opinions
---------------

``tests/test_scl_second_opinion.py`` checks five figures against separate
simulations at one point each. The first three come from its own gate deck
with the ideal loop; the last two from ``scl_steer``, which now takes its bias
from the bias cell.

.. list-table:: Second opinions
   :header-rows: 1

   * - Figure
     - Bench value
     - Second opinion
   * - drop of the low output, ss, −40 °C, 100 nA
     - 200.0 mV
     - 200.2 mV where the load's own I–V at the same ``VBP`` carries the
       gate's ``I_SS``
   * - ``I_SS``, same point
     - 95.10 nA
     - 95.10 nA from two tail halves at the tail's V_DS, and 100.00 nA at the
       diode's V_DS, the mirror ratio of 1
   * - tail voltage, ss, 125 °C, 100 nA
     - 292.8 mV
     - 292.7 mV as VDD less the data device's V_GS (340.2 mV) and the
       switch's drop (87.1 mV), each from a sweep of that device alone at the
       gate's ``I_SS``
   * - slope factor of the data pair, ss, 125 °C, 100 nA (``scl_steer`` with
       the bias cell)
     - 1.194
     - 1.275 from one device's drain-current sweep, V_GS(95 nA) − V_GS(5 nA)
   * - steering offset, same point
     - 26.50 mV
     - 3 × 8.83 mV from the kit's mismatch parameter, and the span grows by
       26.5 mV when it is applied

``tests/test_scl_bias_second_opinion.py`` checks the bias cell's figures at
ss, −40 °C and 1 µA, where the ``VBP`` margin is least.

.. list-table:: Second opinions on the bias cell
   :header-rows: 1

   * - Figure
     - Bench value
     - Second opinion
   * - ``VBP`` loop's phase margin, no stripe
     - 65.6° from ``.ac`` (``scl_loop``), crossing at 2.7 MHz
     - 60.0° from the 8.75 % overshoot of the replica's output after a 1 mV
       ``VREF`` step, taken as a two-pole loop; the test allows 10°
   * - replica error from a tail offset of 2 mV
     - the low output of a multiplexer whose tail gates sit 2 mV above
       ``VBN`` moves −16.11 mV against a plain copy on the same bias
     - −16.63 mV from two separate device simulations: the tail pair alone,
       stepped by 2 mV at the gate's tail voltage, gives the rise of
       ``I_SS`` (a slope factor of 2.04), and the load's own I–V at ``VBP``
       gives the drop at that current
   * - replica error from a load offset of 5 mV
     - −23.64 mV with both load gates 5 mV above ``VBP``
     - −23.69 mV from the load's own I–V at ``VBP`` + 5 mV and the gate's
       ``I_SS``
