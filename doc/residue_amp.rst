Residue amplifier
=================

The ``residue_amp`` block is the single-stage amplifier of the cyclic stage. It is a folded cascode with a PMOS input pair on a cascoded PMOS tail, NMOS folding sinks with NMOS cascodes, and a PMOS wide-swing cascode mirror as the load. The output is taken on the side of the inverting input ``inn``. The ``bias_generator`` block sets the currents of the amplifier through its four gate lines. With ``pd`` high, the output is pulled to ``vss`` and the mirror gate to ``vdda``.

In the stage the amplifier works with ``inp`` on ``vcm`` and ``inn`` on the summing node ``sum`` of the capacitor network. Cf (8 units) lies between ``sum`` and its bottom plate ``cf``, and Cs1 and Cs2 (4 units each) between ``cs_top`` and their bottom plates ``cs1`` and ``cs2``.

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
     - 3.3 V analog supply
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

Testbenches
-----------

Each testbench instantiates the bias generator with ``pd`` low and the amplifier. Where the stage's switches take part, the capacitor network and ``tgate_2n6p`` switches are added, with their gates driven to the rails. The comparator is not built yet, so ``out`` is loaded with two 10 fF capacitors, an estimate of the two comparator inputs.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Testbench
     - Circuit and figures
   * - ``benches/loop_gain.sp``
     - The amplification phase with the feedback and top-plate switches closed and ``cs1`` and ``cs2`` on ``vrl``. A loop-gain probe at the output gives ``dc_gain_db`` and ``phase_margin_deg`` with the output at ``vrl + out_level`` (span 1 V).
   * - ``benches/amp_phases.sp``
     - Three conversions through RST and SMP, AP(1), FB(1) and AP(2), with all the switches of the stage. It prints ``ap_error`` and ``fb_error_mv`` and logs the CPU time of the run.
   * - ``benches/amp_current.sp``
     - The operating point with the output held at 1.65 V. The bias generator has a separate supply source, so ``idd_ua`` is the current of the amplifier alone.
   * - ``benches/amp_offset.sp``
     - The operating point with the output held at 1.65 V. ``offset_mv`` is ``v(inn) - v(inp)``.

The DC level of the output is held by a servo that gives the loop no AC path. A VCVS drives a node to ``vcm + v(out) - level``, and the node feeds ``sum`` through 1 TH in the loop-gain testbench and ``inn`` through 1 Mohm in the operating-point testbenches.

Loop gain
~~~~~~~~~

The loop is broken at the output by Middlebrook's double injection. A voltage source in series joins the amplifier side ``out`` to the network side ``out_network``, and a current source injects into ``out``. Two AC runs inject the voltage and then the current.

- Tv = -v(out) / v(out_network) with the voltage injected.
- Ti = i_amp / i_network with the current injected, where i_network flows from ``out`` into the network and i_amp from ``out`` into the amplifier.
- T = (Tv Ti - 1) / (Tv + Ti + 2).

``dc_gain_db`` is 20 log10(\|T\| / beta) at 100 Hz, with beta = \|v(sum) / v(out_network)\| of the voltage run. ``phase_margin_deg`` is 180 degrees plus the phase of T where \|T\| falls through 1. Where \|T\| never reaches 1, neither figure is printed and the run counts as failed. The servo senses ``out_network``, so its path also runs through the break and the probe sees a single loop.

``tests/test_loop_probe.py`` runs the probe of the testbench on an ideal loop of known T (``tests/cases/loop_probe.sp``), an amplifier of one pole and an output resistance with capacitive feedback. T agrees with the closed form within 0.1 dB and 1 degree, and a probe with either injection reversed fails the comparison.

``python3 benches/loop_gain_check.py`` runs the testbench through ``signoff sim`` at tt with the output at 1.65 V and an open-loop deck of the same circuit, in which ``inn`` is driven through 1 F. It fails when the probe's gain and -v(out) / v(inn) at 100 Hz differ by more than 1 dB. It uses the extracted netlists, or the schematic netlists with ``--schematic``.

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

The reset switch and the ``cs_top`` switches open on the early phase, 1 ns before the bottom-plate switches. Each gate edge takes 0.1 ns and lies inside its phase, so no two phases overlap. The transient starts from the operating point in RST and SMP. The DAC level of a plate is ``vrl`` (1.15 V) for D = -1 and ``vrh`` (2.15 V) for D = +1. For D = 0, Cs1 takes ``vrh`` and Cs2 ``vrl``.

.. list-table::
   :header-rows: 1
   :widths: 15 10 10 10 55

   * - Conversion
     - vin
     - D(1)
     - D(2)
     - Figure
   * - ``up``
     - 1.65 V
     - -1
     - +1
     - ``ap_error`` of AP(1), the largest step up (1.15 V to 2.15 V), and ``fb_error_mv`` of FB(1), which recharges Cs by +1 V
   * - ``down``
     - 1.65 V
     - +1
     - -1
     - ``fb_error_mv`` of FB(1), which recharges Cs by -1 V
   * - ``ap_down``
     - 1.40 V
     - -1
     - +1
     - ``ap_error`` of AP(2), the largest step down (1.65 V to 1.15 V)

``ap_error`` is \|dV - dV_ideal\| / \|dV_ideal\|. dV is the output change from the start of the AP to its end, and dV_ideal is the change for Cs1 = Cs2 = Cf/2 from the Cs voltages at the end of the preceding phase and the DAC levels. For AP(1) the Cs voltage is vin - vcm and the output starts from the reset level. ``fb_error_mv`` is the voltage across Cs1 at the end of FB(1) less ``v(out) - vcm`` just before FB(1), since Cf holds the residue through FB.

A phase's start is read as its switches begin to move. Its end is read as the early edge begins, the last instant of its switch state, so the charge injection of the early switches counts in the next phase. For AP(1) the start is the reset level, read before the reset switch opens. Each figure is printed twice, once for each conversion named above, in the order of the table.

The three conversions run as three copies of the stage in one transient on one thread. The run takes about 17 s of CPU time at tt and 20 s at ss_cold for the 205 ns, about 85 to 100 s for each simulated microsecond of the three copies. A reltol of 1e-5 moves ``fb_error_mv`` by less than 0.01 mV and ``ap_error`` by less than 1e-4.

Mismatch
~~~~~~~~

The kit draws one mismatch value for each device instance, at the sigma of the instance's ``mult``. An ``m=N`` line of the schematic netlist is one instance with ``mult`` of 1, so its N fingers share one draw at the sigma of a single finger. On the schematic the offset sigma therefore reads about sqrt(N) times high. The extracted netlist has one instance for each finger and gives the true spread.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Row
     - Limit
     - Figure
   * - ``amp_gain``
     - at least 60 dB
     - ``loop_gain.dc_gain_db`` at ``out_level`` -0.125, 0.5 and 1.125
   * - ``phase_margin`` (stretch)
     - at least 60 degrees
     - ``loop_gain.phase_margin_deg`` at the same levels
   * - ``amp_ap_error``
     - at most 5e-3
     - ``amp_phases.ap_error``
   * - ``amp_fb_error``
     - at most 0.5 mV
     - ``amp_phases.fb_error_mv``
   * - ``amp_current``
     - at most 90 uA
     - ``amp_current.idd_ua``
   * - ``amp_offset`` (stretch)
     - sigma at most 10.5 mV
     - ``amp_offset.offset_mv`` over 30 mismatch samples at tt

Figures on the schematic
------------------------

These figures come from ``signoff sim signoff/cyclic_stage.toml BENCH --schematic`` with the amplifier's design netlist and a capacitor network of three ideal capacitors (283.6 fF, 141.8 fF and 141.8 fF). The gain and phase margin are given at ``out_level`` -0.125, 0.5 and 1.125.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - DC gain (dB)
     - 64.1, 66.8, 67.2
     - 62.6, 65.0, 64.2
     - 63.6, 66.1, 66.0
     - 63.7, 66.5, 67.1
     - 65.3, 68.0, 68.7
   * - Phase margin (degrees)
     - 67.7, 68.3, 68.4
     - 68.2, 68.6, 68.9
     - 67.9, 67.3, 68.5
     - 68.4, 68.9, 69.0
     - 68.5, 69.0, 69.1
   * - Crossover (MHz)
     - 34.3, 33.0, 32.7
     - 22.8, 22.1, 22.1
     - 36.3, 34.8, 34.9
     - 29.7, 28.8, 28.6
     - 47.4, 45.6, 45.2
   * - ``ap_error``, up and ap_down
     - 5.83e-3, 4.01e-2
     - 7.19e-3, 1.10e-2
     - 6.47e-3, 4.36e-2
     - 6.04e-3, 3.32e-2
     - 5.50e-3, 3.19e-2
   * - ``fb_error_mv``, up and down
     - 4.12, 4.53
     - 1.17, 1.79
     - 4.81, 5.16
     - 4.06, 4.55
     - 1.09, 0.40
   * - Supply current (uA)
     - 40.0
     - 31.5
     - 35.4
     - 43.2
     - 50.0

The offset sigma over 30 samples at tt is 24.7 mV on the schematic netlist. With every ``m=N`` line of the amplifier split into N instances it is 6.1 mV.

The early switches kick the summing node when they open, and the output has not recovered when the next phase starts. At tt the summing node rises by about 10 mV as ``cs_top`` leaves it at the end of AP(1), and 5 ns later the output is still 9 mV below its value at the end of AP(1). In ``ap_down`` the output moves by about 80 mV at the end of FB(1) and is still 15 mV off when AP(2) starts. The AP(2) figure of ``ap_down`` and both FB(1) figures carry this recovery.
