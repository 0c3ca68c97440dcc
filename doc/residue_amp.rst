Residue amplifier
=================

The ``residue_amp`` block is the single-stage amplifier of the cyclic stage. It is a folded cascode with a PMOS input pair on a cascoded PMOS tail, NMOS folding sinks under NMOS cascodes, and a PMOS wide-swing cascode mirror as the load. The output ``out`` is taken on the side of the inverting input ``inn``. The ``bias_generator`` block sets every current through its four gate lines. With ``pd`` high, the output is pulled to ``vss`` and the mirror gate to ``vdda``, and the generator's own power-down turns every current of the amplifier off.

In the stage the amplifier works with ``inp`` on ``vcm`` and ``inn`` on the summing node ``sum`` of the capacitor network. Cf (8 units) lies between ``sum`` and its bottom plate, and Cs1 and Cs2 (4 units each) between ``cs_top`` and their bottom plates.

The schematic is ``xschem/residue_amp.sch``, drawn apart from the layout code, and the layout is drawn by ``sakcyclecells/blocks/residue_amp.py``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Use
   * - ``vdda``
     - supply
     - 3.3 V analog supply, also the n-well of every PMOS, the input pair's included
   * - ``vss``
     - supply
     - ground and substrate
   * - ``pd``
     - input
     - power-down at 3.3 V, high to power down
   * - ``inp``
     - input
     - non-inverting input, on ``vcm`` in the stage
   * - ``inn``
     - input
     - inverting input, the summing node
   * - ``out``
     - output
     - single-ended output, the residue
   * - ``vbp``, ``vbn``, ``vcasn``, ``vcasp``
     - input
     - gate lines from the bias generator

Sizes
-----

Every device in the signal path is built from fingers of 2 um by 1 um, the unit of the generator's gate lines, so each copies its line at a ratio of whole fingers. All devices are g5v0d10v5 transistors.

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 12 44

   * - Instance
     - Type
     - Fingers
     - Gate
     - Role
   * - XMTAIL
     - pfet
     - 24
     - ``vbp``
     - tail
   * - XMTAILCAS
     - pfet
     - 48
     - ``vcasp``
     - tail cascode, which keeps the tail node's swing in FB off ``vbp``
   * - XMINP, XMINN
     - pfet
     - 16 each
     - ``inp``, ``inn``
     - input pair, common centroid in two-finger units, body on ``vdda``
   * - XMSINK_REF, XMSINK_OUT
     - nfet
     - 24 each
     - ``vbn``
     - folding sinks, interdigitated
   * - XMCASN_REF, XMCASN_OUT
     - nfet
     - 48 each
     - ``vcasn``
     - NMOS cascodes, wide so that they need little gate-source voltage
   * - XMCASP_REF, XMCASP_OUT
     - pfet
     - 40 each
     - ``vcasp``
     - cascodes of the wide-swing mirror
   * - XMMIR_REF, XMMIR_OUT
     - pfet
     - 24 each
     - ``mirror_gate``
     - mirror, its gate on the drain of the reference cascode
   * - XMINV_N, XMINV_P
     - nfet, pfet
     - 1 each, 0.42 um by 0.5 um
     - ``pd``
     - power-down inverter
   * - XMPD_OUT, XMPD_GATE
     - nfet, pfet
     - 1 each, 0.42 um by 0.5 um
     - ``pd``, ``pdb``
     - pull the output to ``vss`` and the mirror gate to ``vdda``

Each row of fingers ends in one dummy at each side. The dummies of the tail cascode, the input pair and the cascodes have their gates and outer diffusions on the rail, so they stay off and add no capacitance to the sources, which carry signals. The amplifier has 398 transistor fingers. Per column it loads ``vbp`` with 24 gate fingers, ``vbn`` with 48, ``vcasn`` with 96 and ``vcasp`` with 128.

The input pair's body is ``vdda``, the one n-well of the block. Its threshold then rises with the source, and in a study on the design netlist outside the project, whose runs are not kept, the tail cascode kept 198 mV of headroom at ss_cold against 337 mV with the body on the tail node.

Layout
------

The block is drawn by the block builder in rows inside one p-tap ring, with the PMOS rows in one n-well ring. From the bottom up:

1. The sinks, one matched pair from the matched-pair primitive, interdigitated.
2. The reference NMOS cascode, then the output NMOS cascode, each in a row of its own.
3. The NMOS power-down devices.
4. The PMOS power-down devices and the tail.
5. The wide-swing load from the cascode-mirror primitive, its mirror pair under its two cascode rows.
6. The tail cascode.
7. The input pair from the matched-pair primitive, common centroid, with ``inn`` on its upper gate bar.

Every net runs on one metal-4 track over the rows and reaches its pins on metal-3 verticals, which keep clear of the metal 3 inside the primitives. The pair sits on top, with the tail cascode between it and the load, so that no wire of the output lies within 5 um of the summing node. The amplifier's gain multiplies any coupling from ``out`` to ``inn``, and the loop-gain probe reads it as local feedback. In a first layout with the pair under the load, 0.11 fF of such coupling came out of the extraction, which costs about 2.8 dB of probe gain as A C / C_sum gives it, with A near 2200 and 650 fF on the summing node. The extraction of the drawn layout has none. ``tests/test_residue_amp.py`` holds the 5 um clearance.

The block measures 70.6 um by 67.7 um (4782 um2) and is clean in DRC, in LVS with sizes against the drawn schematic, in RC extraction and in the guard-ring rule (``signoff run``).

Operating point
---------------

These voltages come from the seeding run of the ``amp_current`` bench (``seed_bias.log`` and ``seed_amplifier.log`` in each corner's run folder of ``signoff sim signoff/cyclic_stage.toml amp_current``), with the extracted generator alone and then the extracted amplifier on ideal lines at the generator's voltages, its output held at 1.65 V by a source and both inputs on ``vcm``. The supply current is the ``amp_current`` row on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - ``vdda`` (V)
     - 3.30
     - 2.97
     - 2.97
     - 3.63
     - 3.63
   * - ``vbp``, ``vbn`` (V)
     - 2.212, 0.866
     - 2.014, 0.772
     - 1.731, 0.977
     - 2.747, 0.716
     - 2.467, 0.916
   * - ``vcasn``, ``vcasp`` (V)
     - 1.014, 1.965
     - 0.926, 1.750
     - 1.083, 1.527
     - 0.914, 2.450
     - 1.062, 2.231
   * - tail source, tail (V)
     - 3.068, 2.436
     - 2.720, 2.262
     - 2.781, 2.495
     - 3.348, 2.326
     - 3.410, 2.562
   * - fold nodes (V)
     - 0.170
     - 0.190
     - 0.130
     - 0.221
     - 0.159
   * - mirror gate, mirror drains (V)
     - 2.253, 3.05
     - 2.060, 2.70
     - 1.772, 2.76
     - 2.788, 3.33
     - 2.503, 3.39
   * - Supply current (uA)
     - 39.8
     - 31.5
     - 35.2
     - 43.0
     - 49.6

The sinks sit 130 mV above ground at ss_cold, where ``vcasn`` lies 106 mV above ``vbn``. The wide NMOS cascodes need little gate-source voltage, so the gain still holds there (below).

Testbenches
-----------

Each testbench instantiates the extracted bias generator with ``pd`` low and the extracted amplifier. Where the stage's switches take part, the extracted capacitor network and ``tgate_2n6p`` switches are added, their gates driven to the rails. ``out`` carries two 10 fF capacitors as an estimate of the two comparator inputs, made before the comparator existed. Its extracted input is 22 fF in reset (``doc/comparator.rst``), and the stage's settling bench takes the comparators themselves.

signoff runs each testbench through ``benches/seeded_run.py``. On the RC-extracted cells the operating point of the generator and the amplifier together takes minutes of gmin stepping, and at some corners it fails with an overflow in the resistor model's body expression, while each cell alone solves in seconds. The script solves the generator alone, then the amplifier on ideal lines at the generator's voltages with its output held by a source, and starts the testbench from those voltages with ``.nodeset`` lines for every node of every copy, the pieces that RC extraction splits off a net included. It solves with KLU. The phase bench seeds whole nets alone (``--nets-only``), since seeds for every piece of its four copies made it several times slower, and its operating point still solves without stepping. With whole nets alone, 3 of 30 offset samples fell back to minutes of gmin stepping, so the offset bench seeds every piece. signoff gives a command bench the netlist of its own cell alone, so the script takes the other cells from ``build/extracted`` or ``build/xschem``, of the same kind as signoff's. ``tests/test_seeded_run.py`` covers it. The operating-point benches hold the output with a source in place of a servo loop, which no extracted run solved without stepping.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Testbench
     - Circuit and figures
   * - ``benches/loop_gain.sp``
     - The amplification phase, with the feedback and top-plate switches closed and ``cs1`` and ``cs2`` on ``vrl``. The network side of the probe is held at ``vrl + out_level`` (span 1 V) and ``sum`` at ``vcm``, each through 1 TH, which no AC signal passes. It prints ``dc_gain_db`` and ``phase_margin_deg``.
   * - ``benches/amp_phases.sp``
     - AP(1), FB(1) and AP(2) with all the switches of the stage, in four conversions and their four copies around an ideal amplifier. It prints ``ap_error`` and ``fb_error_mv``.
   * - ``benches/amp_current.sp``
     - The operating point with the output held at 1.65 V and both inputs on ``vcm``. The generator has a supply source of its own, so ``idd_ua`` is the amplifier's alone.
   * - ``benches/amp_offset.sp``
     - The output held at 1.65 V by a source. ``offset_mv`` is the input at which that source carries no current, found by two steps along the small-signal transconductance from balance, each sample with its own mismatch. It agrees with a 2 mV sweep of ``inn`` within 1 uV over the 30 samples at tt.

Loop gain
~~~~~~~~~

The loop is broken at the output by Middlebrook's double injection. A voltage source in series joins the amplifier side ``out`` to the network side ``out_network``, and a current source injects into ``out``. Two AC runs inject the voltage and then the current.

- Tv = -v(out) / v(out_network) with the voltage injected.
- Ti = i_amp / i_network with the current injected, i_network flowing from ``out`` into the network and i_amp from ``out`` into the amplifier.
- T = (Tv Ti - 1) / (Tv + Ti + 2).

``dc_gain_db`` is the amplifier's gain from the probe, 20 log10(\|T\| / beta) at 100 Hz, with beta = \|v(sum) / v(out_network)\| of the voltage run. ``phase_margin_deg`` is 180 degrees plus the phase of T where \|T\| falls through 1. Where \|T\| never reaches 1, neither figure is printed and the run counts as failed.

``tests/test_loop_probe.py`` runs the probe on two ideal loops of known T (``tests/cases/loop_probe.sp``), an amplifier of one pole and an output resistance with capacitive feedback. T agrees with the closed form within 0.1 dB and 1 degree, and a probe with either injection reversed fails the comparison.

``python3 benches/loop_gain_check.py`` compares the probe with a second simulation. It runs the testbench through ``signoff sim`` at tt with the output at 1.65 V, and its own open-loop deck of the same extracted cells and loads, in which ``inn`` is driven through 1 F, and it fails when the two gains differ by more than 1 dB. On the extracted cells the probe reads 66.795 dB and the open-loop deck 66.795 dB (``tests/test_loop_gain_check.py``, run here).

Phases
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Phase
     - Time
     - Switches closed
   * - RST and SMP
     - 0 to 30 ns
     - ``sum`` to ``out``, ``cs_top`` to ``sum``, ``cf``, ``cs1`` and ``cs2`` to ``vin``
   * - AP(1)
     - 30 to 80 ns
     - ``cs_top`` to ``sum``, ``cf`` to ``out``, ``cs1`` and ``cs2`` to their DAC levels
   * - gap
     - 80 to 85 ns
     - ``cf`` to ``out``
   * - FB(1)
     - 85 to 150 ns
     - ``cs_top`` to ``vcm``, ``cf``, ``cs1`` and ``cs2`` to ``out``
   * - gap
     - 150 to 155 ns
     - ``cf`` to ``out``
   * - AP(2)
     - 155 to 205 ns
     - as in AP(1)

The reset switch and the ``cs_top`` switches open on the early phase, 1 ns before the bottom-plate switches. Each gate edge takes 0.1 ns and lies inside its phase. The DAC level of a plate is ``vrl`` (1.15 V) for D = -1 and ``vrh`` (2.15 V) for D = +1, and for D = 0 Cs1 takes ``vrh`` and Cs2 ``vrl``. A phase's end is read 1.1 ns before it ends, as its early edge begins.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 8 60

   * - Conversion
     - vin
     - D(1)
     - D(2)
     - Use
   * - ``up``
     - 1.65 V
     - -1
     - none
     - AP(1) from 1.15 V to 2.15 V, the largest step up with a comparator error of 1/8 span, and FB(1) held 300 ns, which recharges Cs by +1 V
   * - ``down``
     - 1.65 V
     - +1
     - none
     - the zero step in AP(1) beside ``up``, and FB(1) held 300 ns, which recharges Cs by -1 V
   * - ``ap_down``
     - 1.40 V
     - -1
     - +1
     - AP(2) from 1.65 V to 1.15 V, the largest step down
   * - ``ap_zero``
     - 1.40 V
     - -1
     - 0
     - the zero step in AP(2) beside ``ap_down``

``ap_error`` is \|dV / dV_ideal - 1\| at the end of a 50 ns AP. dV is the output of the step's conversion less that of its zero-step companion, which drops the offsets of the switches' charge injection, the same in both. dV_ideal is the same difference in the copies around an amplifier of 100 dB and 5 GHz, which drops the network's own ratio and couplings. What remains is the amplifier's finite gain and settling, g of the mode equations. Against the nominal ratio of Cs1 = Cs2 = Cf/2 instead, the extracted network's 1.05 fF from each Cs bottom plate to ``sum`` alone adds about 7.5e-3 to AP(1), which calibration removes. ``ap_error`` is printed for AP(1) of ``up`` and AP(2) of ``ap_down``.

``fb_error_mv`` is the magnitude of the voltage across Cs1 at the end of a 65 ns FB(1) less its value after 300 ns of FB(1), printed for ``up`` and ``down``.

A 0.5 ns time step moves the figures by less than 5e-5 and 0.1 uV against a 50 ps step on the schematic at tt, at a seventh of the run time. On the extracted cells a corner takes about 200 s of CPU for 385 ns of four amplifier copies and four ideal copies, about 130 s of CPU for each simulated microsecond of one extracted amplifier, network and generator (``Total analysis time`` in ``run.log``).

Offset limit
~~~~~~~~~~~~

From AP(2) on, the amplifier's offset adds Cs/Cf times itself to every residue, so with the deliberate offset it sets the stage's offset in each cycle. Mode 4 must stay 8 LSB (1.95 mV) clear of saturation, so the deliberate offset must exceed the most negative amplifier offset by 1.95 mV. The comparator's offset row allows it 60 mV of the 125 mV redundancy, which leaves 65 mV for the stage's offset on the other side. With the deliberate offset in the middle, 6 sigma of the amplifier's offset must fit in 65 mV less 1.95 mV, so the stretch row ``amp_offset`` limits its sigma to 10.5 mV. The deliberate offset is then 1.95 mV plus 3 sigma.

Rows and figures
----------------

These figures come from ``signoff sim signoff/cyclic_stage.toml amp_phases loop_gain amp_current amp_offset`` on the extracted cells, with the gain and the phase margin at ``out_level`` -0.125, 0.5 and 1.125.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - DC gain (dB), row at least 60
     - 64.1, 66.8, 67.2
     - 62.5, 65.0, 64.2
     - 63.6, 66.1, 66.0
     - 63.7, 66.5, 67.1
     - 65.4, 68.0, 68.7
   * - Phase margin (degrees), at least 60
     - 69.2, 69.5, 69.6
     - 70.1, 70.3, 70.7
     - 70.2, 69.4, 70.6
     - 69.0, 69.3, 69.4
     - 69.4, 69.7, 69.7
   * - ``ap_error``, AP(1) up and AP(2) down, at most 5e-3
     - 1.2e-4, 3.5e-3
     - 3.4e-2, 1.1e-3
     - 7.7e-4, 5.4e-3
     - 1.0e-3, 3.0e-3
     - 1.5e-4, 3.2e-5
   * - ``fb_error_mv``, up and down, at most 0.5
     - 0.30, 0.29
     - 1.51, 2.83
     - 0.14, 0.58
     - 1.54, 1.18
     - 0.24, 0.04
   * - Supply current (uA), at most 90
     - 39.8
     - 31.5
     - 35.2
     - 43.0
     - 49.6

Over 30 mismatch samples at tt the offset has a sigma of 6.0 mV, from -14.6 mV to +13.6 mV, against the stretch limit of 10.5 mV.

The gain, the phase margin and the supply current hold at every corner. The AP and FB rows miss after extraction, so they are stretch rows, and the stage's ``settling_error`` row holds the miss open in the pending list. On the schematic netlists the same testbench gives at most 1.7e-4 and 0.13 mV at tt. In the extracted ``up`` conversion at ss_hot, the summing node falls to 0.81 V as AP(1) starts and the output then slews at about 17 V/us, where the 14.5 uA tail into the output's load was planned at about 45 V/us, and it is 32 mV short of the ideal stage at the end of AP(1). The extraction adds the output's 69 fF of wiring, its drain junctions and 124 fF of wiring on the mirror gate, whose pole the output waits for while it slews. The remedies are more tail current, which the 90 uA budget allows about 1.8 times of at ff_cold, and less capacitance on the output and the mirror gate. FB is worst at the hot corners.

Four variants with fewer mirror and cascode fingers were run on the extracted cells in a study outside the project, whose runs are not kept, with the tail and the sinks left as they are for the generator's sake. The best of them (mirror 16, PMOS cascodes 24, NMOS cascodes 36 fingers) moved the worst figures at ss_hot from 3.4e-2 and 2.83 mV to 2.65e-2 and 2.67 mV, and at ff_hot from 3.0e-3 and 1.54 mV to 1.3e-3 and 1.43 mV, while AP(2) at ss_hot grew from 1.1e-3 to 1.2e-2 and the lowest gain fell from 62.5 to 61.1 dB, so the sizes above stand. In those runs the output swing kicks ``vcasn`` and ``vcasp`` by 30 to 60 mV, the lines take hundreds of nanoseconds to recover, and the drift of the amplifier's offset during that recovery makes up much of the FB error. The fix therefore lies with the cascode lines as well, stiffer lines or decoupling at each column, which the generator's wake-up must then carry.

Fault
-----

The fault ``input_pair_short_l`` (``tests/cases/faults/input_pair_short_l.patch``) cuts the input pair and its row's dummies to L = 0.5 um, the kit's least length, in both the layout code and the schematic, so LVS still matches. The amplifier row ``amp_gain`` does not catch it. In a copy of the project with the patch applied, ``signoff sim signoff/cyclic_stage.toml loop_gain`` gives 61.98 dB at its lowest point (ss_hot, output at 1.025 V), against 62.55 dB clean, and 62.44 dB at ff_hot, because the cascodes set the folded cascode's gain and the pair's output conductance only loads the fold nodes. The fault entry has ``release = true``, so it runs only with ``signoff run --release``, where it fails as a miss, and it is listed in the pending list. The design is not made weaker to catch it.
