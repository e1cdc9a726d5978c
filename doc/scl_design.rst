Source-coupled gates
====================

The source-coupled cells steer a tail current ``I_SS`` through NMOS pairs in
weak inversion into two PMOS loads, so each output swings between VDD and
VDD − VSW. The circuit below was chosen in ngspice on the kit's models before
any of it is drawn. The bias in these benches is an ideal replica loop, so each
gate is judged on its own. The real bias cell ``itsal_sclbias_1`` replaces the
loop later and is not part of this note.

Circuit
-------

``itsal_mux2scl_sd_1`` and ``itsal_mux2scl_db_1`` hold the same circuit, a
two-level multiplexer with Y = S ? A1 : A0. ``itsal_bufscl_1`` has one pair
level and an always-on series device in place of the select pair, so every
source-coupled cell has the same stack depth and one replica serves them all.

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
     - 2.00/4.00 each
     - 2
   * - MS1, MS0
     - select pair
     - S, S_N
     - 0.30/0.13
     - 1
   * - MA1, MA1N, MA0, MA0N
     - data pairs
     - A1, A1_N, A0, A0_N
     - 4.00/0.13
     - 4
   * - MLY, MLYN
     - loads, bulk tied to the drain
     - ``VBP``
     - 2.00/4.00
     - 2

In ``itsal_bufscl_1`` the series device MS (0.30/0.13) has its gate on VDD.

The load is a PMOS whose bulk is tied to its own drain. As the output falls,
the source-to-bulk forward bias lowers the device's threshold, so its current
rises with V_SD almost as a resistor's does. I(0.1 V)/I(0.2 V) stays at 0.50 to
0.71 over 20 nA to 1 µA at both temperatures of the slow corner (load run
below), where a resistor gives 0.50. A tail error therefore moves the swing by
about as much as it moves the current.

Each load needs its own NWell. Every island keeps 1.8 µm of PWell to a well of
another net (NW.b1) and, with the neighbours' 0.31 µm overhang, starts at least
1.49 µm from the cell's side edges. A two-finger 2/4 load is about 9.4 µm of
Activ along the row plus 0.31 µm of NWell on each side, so the two islands need
at least 2 × 10.1 + 1.8 + 2 × 1.49 = 25 µm of the P band, about 52 sites. This
is an estimate for the layout to confirm.

Bias and swing
--------------

``VBN`` comes from ``IREF`` in a diode of the same two halves as the tail, so
``I_SS`` equals ``IREF`` when the tail and the diode see the same V_DS. The
replica is a whole ``itsal_mux2scl_sd_1`` with S and A1 high. A controlled
source holds the replica's low output at VDD − 0.20 V by setting ``VBP`` at
every corner and temperature. Its output goes to ``VBP`` through a 1 GΩ, 1 pF
filter, because the load's gate-drain capacitance otherwise closes a fast
positive loop in a transient.

.. list-table:: Operating window
   :header-rows: 1

   * - Figure
     - Value
   * - replica swing target
     - 200 mV
   * - ``VSW_MIN`` and ``VSW_MAX``
     - 165 mV and 240 mV
   * - ``IREF`` range
     - 100 nA to 500 nA (5:1)
   * - supply
     - 0.72 V at ss, 0.80 V at tt

``VSW_MIN`` follows from the pairs' 95 % steering span at 125 °C, which the
bench ``scl_steer`` measures as n·U_T·ln 19 on the chosen devices in the gate.
The span reaches 151 mV at ss and 161 mV at tt (500 nA, 125 °C). The slope
factor n is 1.32 to 1.59 for the select pair and 1.20 to 1.33 for the data
pairs at 125 °C (``signoff sim signoff/itsal.toml scl_steer --schematic`` at
both corners, both ``IREF`` ends and 30 samples).

Results
-------

Every row below runs on the schematics at both locked corners, at −40 °C and
125 °C, at 100 nA and 500 nA, with 30 mismatch samples at each condition.
``doc/study/scl_spec.rst`` lists each row's least and greatest value at every
condition from the ``signoff run`` of this design. The benches are in
``benches/``.

.. list-table:: Specification rows on the schematics
   :header-rows: 1

   * - Row
     - Bench
     - Bound
     - Seen
     - Status
   * - ``scl_swing_min``, ``scl_swing_max``
     - ``scl_gate``
     - 165 to 240 mV
     - 140.9 to 233.9 mV
     - low end missed
   * - ``scl_headroom_tail``
     - ``scl_gate``
     - ≥ 3 U_T
     - ≥ 3.68 U_T
     - met
   * - ``scl_headroom_select``
     - ``scl_gate``
     - ≥ 3 U_T
     - ≥ 1.90 U_T (ss, 125 °C: ≥ 2.03)
     - missed
   * - ``scl_headroom_data``
     - ``scl_gate``
     - ≥ 3 U_T
     - ≥ 1.73 U_T (ss, 125 °C: ≥ 2.96)
     - missed
   * - ``scl_iss_low``, ``scl_iss_high``
     - ``scl_gate``
     - 0.85 to 1.15 ``IREF``
     - 0.761 to 1.434 ``IREF``
     - missed
   * - ``scl_steering``
     - ``scl_steer``
     - ≤ 165 mV at 125 °C
     - ≤ 161 mV
     - met
   * - ``scl_chain_swing_min``, ``scl_chain_swing_max``
     - ``scl_chain``
     - 165 to 240 mV
     - 171.6 to 223.3 mV
     - met
   * - ``scl_stage_delay``
     - ``scl_chain``
     - ≤ 100 ns
     - 35.0 to 49.3 ns at 100 nA, 9.1 to 12.6 ns at 500 nA
     - met
   * - ``scl_stage_energy``
     - ``scl_chain``
     - ≤ 10 fJ
     - 2.59 to 5.36 fJ
     - met

The chain bench drives four ``itsal_bufscl_1`` stages from an ideal source and
loads the fourth with a fifth stage and every output with 2 fF of wire. A
stage's delay is the mean of stages 2 to 4 on the slower edge, and its energy is
VDD times one stage's measured ``I_SS`` times that delay.

The loads need no row of their own, because each conducting load's V_SD is
the swing. The least swing seen, 140.9 mV, is 4.1 U_T at 125 °C.

Without mismatch the load run keeps at least 3.4 U_T on the select and data
devices at ss and 125 °C at 100 nA and 500 nA. The misses come
from mismatch in the 0.30/0.13 select pair, whose offset is about 20 mV
(1 σ). The same offset makes the select pair leak tail current into the
unselected data pair, which feeds the high output. This costs most of the
multiplexer's low swing, while the buffer, whose series device is always on,
keeps 171.6 mV at its fourth stage. A wider select pair lowers the offset but
also the pair's V_GS, and with it the V_DS left for the select and data
devices at 125 °C. In the sizing runs tried before this choice, which are not kept in the
repository, no select width from 0.30 to 1.0 µm and no ``IREF`` range met both
the swing and the headroom rows together. Each miss is listed in ``signoff/pending`` with its shortfall.

``I_SS`` against ``IREF`` is set by V_DS. At 125 °C and 100 nA the diode sits
at 0.14 V and the tail at about 0.27 V, so the tail carries more, and at
−40 °C and 500 nA the order turns round. The replica sees the same error, so
the swing does not follow it, but power and delay do. The bias cell must hold
its diode's drain at a gate's tail voltage.

Rejected loads and topologies
-----------------------------

``python -m itsal.scl.loads`` runs each load in the same whole multiplexer with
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
     - 240
     - every ``signoff run``
   * - ``scl_chain``
     - 240
     - every ``signoff run``
   * - ``scl_steer``
     - 120
     - every ``signoff run``
   * - ``benches/scl_loads``
     - 288
     - ``python -m itsal.scl.loads``, not in CI
   * - ``tests/test_scl_loads.py``
     - 14
     - ``make test``
   * - ``tests/test_scl_second_opinion.py``
     - 6
     - ``make test``

The three ``signoff`` benches take 92 s on 8 cores in the spec check of the
``signoff run`` behind ``doc/study/scl_spec.rst``. A ``signoff run --only spec``
of the same rows took 89 s and 9.5 CPU-minutes, so about 5 minutes on the 2
cores of CI. ``tests/test_scl_summary.py``
holds their run count to 1,000 per ``signoff run``.

Second opinions
---------------

``tests/test_scl_second_opinion.py`` checks three figures against separate
simulations at one point.

.. list-table:: Second opinions
   :header-rows: 1

   * - Figure
     - Bench value
     - Second opinion
   * - drop of the low output, ss, −40 °C, 100 nA
     - 200.1 mV
     - 200.2 mV where the load's own I–V at the same ``VBP`` carries the
       gate's ``I_SS``
   * - ``I_SS``, same point
     - 91.94 nA
     - 91.94 nA from two tail halves at the tail's V_DS, and 100.00 nA at the
       diode's V_DS, the mirror ratio of 1
   * - slope factor of the select pair, ss, 125 °C, 100 nA
     - 1.331
     - 1.302 from one device's drain-current sweep, V_GS(95 nA) − V_GS(5 nA)
