Capacitor network
=================

The ``cap_network`` block holds the stage's three capacitors, Cs1 and Cs2 of 4 units each and Cf of 8 units, drawn as one array of cap_mim_m3_1 units by the ``mim_array`` primitive. The top plates of Cf go to the summing node ``sum``, and those of Cs1 and Cs2 go together to ``cs_top``. In the stage, top-plate switches join ``cs_top`` to ``sum`` in the amplification phase and hold it at ``vcm`` in the feedback phase, while Cf alone holds the residue on ``sum``. The top plates face the summing node because the bottom plate carries the larger capacitance to the substrate. Each capacitor's bottom plates go to its own terminal.

Layout
------

The unit is a 4 um by 4 um capm square on a 6 um pitch. The 16 units of the core sit in a 4 by 4 common-centroid pattern, shown here with the top row first:

.. code-block:: text

   cf   cs1  cs2  cf
   cs2  cf   cf   cs1
   cs1  cf   cf   cs2
   cf   cs2  cs1  cf

Every row and every column holds one Cs1, one Cs2 and two Cf units. The three capacitors share their centroid and their second moments, so linear and quadratic gradients across the array cancel. The block checks that the centroids coincide within one 5 nm grid step before it draws anything, and refuses a pattern that fails.

A complete ring of 20 dummy units surrounds the core. Each dummy has both plates tied together and to a metal-3 ring through the dummies, which joins the p-tap guard ring (``vss``) at every dummy on the left, right and top sides. LVS drops the dummies as shorted devices.

Each unit's bottom plate has a tab below its capm, where via 2 drops to metal-2 trunks running under the columns. A capacitor gets trunks in proportion to its count of units (one each for Cs1 and Cs2, two for Cf), and the trunk order turns by one place in each column and is mirrored in every second column. The outer trunks of a column lie beside the metal-4 lines in the gaps, so this puts the outer trunks of every capacitor beside lines of both top nets equally often. The trunks end on three metal-3 buses below the array, which are the bottom terminals.

The two top nets run on metal 4 in alternate gaps between the columns. ``cs_top`` takes the two outer gaps and the centre gap and joins on a spine below the core. ``sum`` takes the other two gaps and joins on a spine above it. Both spines reach over every column, so each crosses the same trunks. Each core unit's top plate is contacted by two via-3 cuts at the middle of one side edge of its capm, the side towards its own net's line. Every unit thus has one line of each net beside it, and the lines of the two nets lie a full column apart. ``cs_top`` leaves the array on its outer lines, and is labelled on the left one. ``sum`` leaves on a lane from the middle of its spine. Both are labelled on metal 4 at the top of the array.

Magic's extraction does not let the capm shield metal 4 from the bottom plate, so metal 4 over a capm is counted as extra top-to-bottom coupling. Keep metal 4 off the plates when you change the layout. The side contacts and the lines add about 0.45 fF a unit (1.3 %), which the table under Capacitance after extraction shows as wiring.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Metal
     - Use
   * - ``sum``
     - met4
     - top plate of Cf (8 units), the amplifier's summing node
   * - ``cs_top``
     - met4
     - top plates of Cs1 and Cs2 (8 units)
   * - ``cs1``
     - met3
     - bottom plate of Cs1 (4 units)
   * - ``cs2``
     - met3
     - bottom plate of Cs2 (4 units)
   * - ``cf``
     - met3
     - bottom plate of Cf (8 units)
   * - ``vss``
     - met1
     - p-tap guard ring and the dummy units

Choosing the unit
-----------------

The unit is set by two budgets that pull in opposite directions. FB settling asks for a small Cs, since the amplifier's transconductance, its slewing current and the switch conductance all scale with the charge it must move in 65 ns. The kT/C noise sampled on Cs plus Cf must stay below 0.5 LSB rms (122 uV), which asks for a large one.

The kit gives a unit ca (w + dw) (l + dw), with ca = 2.0 fF/um2 and dw = 0.15 um at the nominal corner. The low capacitance corner (ca = 1.78 fF/um2, dw = 0.055 um) is the one used with ff_hot, so the noise is worst there, at 125 C. The high corner (ca = 2.23 fF/um2, dw = 0.245 um) is used with ss_cold, where settling is budgeted. The figures below are hand calculations from these values, with 16 units in Cs plus Cf and 8 in Cs.

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 18 17 17

   * - Unit square
     - Unit at tt
     - Noise at tt, 27 C
     - Noise at ff_hot
     - Cs at ss_cold
     - Settling need at ss_cold
   * - 3.5 um
     - 26.6 fF
     - 0.40 LSB
     - 0.51 LSB
     - 250 fF
     - 0.63 of the 400 fF figure
   * - 4.0 um
     - 34.4 fF
     - 0.36 LSB
     - 0.44 LSB
     - 321 fF
     - 0.80 of the 400 fF figure
   * - 5.0 um
     - 53.0 fF
     - 0.29 LSB
     - 0.36 LSB
     - 491 fF
     - 1.23 of the 400 fF figure

A 3.5 um unit, like the 25 fF unit that the plan first considered, passes at 27 C but reaches 0.51 LSB at ff_hot. The 4 um unit is the smallest on a 0.5 um step that stays below 0.5 LSB at every corner, with 11 % to spare at ff_hot. Against the amplifier budget for 400 fF (about 165 uS, 40 uA of slewing current and switches below 3.7 kohm at ss_cold), it needs about 0.82 of each once the extracted wiring of about 6 fF on Cs is added (its own wiring and its coupling to ``sum``). That is about 135 uS, 33 uA and switches below 4.5 kohm. If the amplifier still needs more than its 90 uA at ff_hot, you can shrink the unit, but not below 3.55 um, where the noise at ff_hot reaches 0.5 LSB.

Capacitance after extraction
----------------------------

``python3 benches/extracted_capacitance.py`` reads ``build/extracted/cap_network.spice``, written by ``signoff extract`` for ``cap_network`` with wire resistance and capacitance, and runs one ngspice AC analysis at 1 MHz with the kit's tt models. For each capacitor it drives the bottom terminal, grounds every other port and reads the current into the top net of that capacitor (``cs_top`` for Cs1 and Cs2, ``sum`` for Cf). The figure therefore holds the MiM units and the extracted wiring between that top net and that bottom plate. The hand figure counts units of 34.445 fF (32 fF of area, 0.15 fF/um on 16 um of perimeter and 0.045 fF at the corners). The bench fails when the two differ by more than 5 %, and ``tests/test_extracted_capacitance.py`` runs it.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Capacitor
     - Top net
     - Hand figure
     - Extracted
     - Wiring to top net
     - Difference
   * - Cs1
     - ``cs_top``
     - 137.78 fF
     - 139.58 fF
     - 1.80 fF
     - +1.31 %
   * - Cs2
     - ``cs_top``
     - 137.78 fF
     - 139.57 fF
     - 1.79 fF
     - +1.30 %
   * - Cf
     - ``sum``
     - 275.56 fF
     - 279.12 fF
     - 3.56 fF
     - +1.29 %

In the extracted netlist Cs1 + Cs2 exceeds Cf by 1.1e-4, and Cs1 and Cs2 differ by 5e-5.

The same run reads the couplings that the separate top nets bring. For each it drives one port and reads the current into the other, with every other port at 0 V. The couplings are reported and not judged against a limit.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Coupling
     - Extracted
   * - ``cs1`` to ``sum``
     - 1.05 fF
   * - ``cs2`` to ``sum``
     - 1.05 fF
   * - ``cf`` to ``cs_top``
     - 2.07 fF
   * - ``cs_top`` to ``sum``
     - 1.86 fF

The bottom plates of Cs1 and Cs2 couple to ``sum`` alike, to within 0.003 fF, and the bottom plate of Cf couples to ``cs_top`` by about the same amount a unit (0.26 fF). In the feedback phase, with ``cs_top`` on ``vcm``, the coupling between the top nets adds 1.86 fF to the summing node.

Using the primitive
-------------------

``mim_array(layout, name, unit_w, unit_l, counts, pattern, dummy_ring, gap, top, dummy_net, tops)`` draws an array for any set of capacitors. Give ``counts`` as a dictionary from capacitor name to unit count, and ``pattern`` as rows of names, top row first, or as ``"common_centroid"`` for a point-symmetric placement in the squarest core that fits. All top plates go to ``top`` on a metal-4 grid, unless ``tops`` gives some capacitors a top net of their own as a dictionary from capacitor name to net. A capacitor that ``tops`` leaves out stays on ``top``. With two top nets the array is routed in alternate gaps as in the network, and with one it is drawn exactly as without ``tops``. ``ringed_array`` places the array in its p-tap ring and ties the dummy stubs to it, and ``array_elements`` lists the matching schematic elements, one per capacitor with the unit count as its multiplier. Both take the same ``top`` and ``tops``.

A size that the kit forbids raises ``LayoutError`` with the parameter and its limit:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Limit
   * - ``unit_w``, ``unit_l``
     - at least 1.0 um (capm.1), on the 5 nm grid
   * - ``gap``
     - on the 5 nm grid, and at least the least gap for the unit width and trunk count (1.83 um for the network), set by the capm spacing to unrelated metal 3 (1.34 um) and the metal-4 spacing at the dummy tabs
   * - ``counts``
     - at least one capacitor, each with a whole count of at least 1
   * - ``pattern``
     - rows of equal length that place exactly ``counts`` of each capacitor and no other name
   * - ``tops``
     - names only capacitors of ``counts`` and gives at most two top nets with ``top``, none of them a bottom terminal

Counts with no common divisor give many trunks a column and so a wide plate and a larger least gap.

Checks
------

The sign-off runs DRC, LVS and extraction on ``cap_network`` and on the small primitive cell ``mim_array_2x2`` (two capacitors of 2 units of 2 um by 2 um), and the guard-ring rule finds every capm inside the closed p-tap ring. The schematic ``xschem/cap_network.sch`` is drawn in xschem apart from the layout code, with Cf as a cap_mim_m3_1 device of 8 units from ``sum`` to ``cf``, Cs1 and Cs2 of 4 units each from ``cs_top`` to their bottom terminals, and the 20 dummies on ``vss``. The planted fault ``cf_unit_removed`` (``tests/cases/faults/``) deletes one Cf unit from the layout code alone, so the drawn schematic still holds 8 units, and LVS reports Cf as 112 um2 of capm in the layout against 128 um2 in the schematic.
