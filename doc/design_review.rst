Design review of the cyclic stage plan
======================================

Each row is a case in which the plan as first written fails, with its severity, the fix now in the plan, and the test or run that shows the fix holds. Rows R1 to R13 come from the review of the plan before design work, rows R14 to R17 from a second reading of the plan and the specification, rows R18 to R21 from the review of the revised bias, amplifier and schematic plan, rows R22 to R29 from the review of the change of the bias core from a beta multiplier to a threshold reference, rows R30 to R34 from the design and sign-off of the residue amplifier, and rows R35 to R40 from the design and sign-off of the comparator, R37, R39 and R40 after a review of the comparator's change against the plan. Where the test is not built yet, the row names the pending item that holds it open, and that item's reason states the rule.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The Cs top plates stay on the summing node in FB, so Cs and Cf share charge and the output returns to the input. At 1.85 V in, AP(2) gives 2.05 V in place of 1.45 V.
     - serious
     - Cs1 and Cs2 top-plate switches go to ``vcm`` in FB and to the summing node in AP, opened on the early phase.
     - Two-cycle transient at 1.85 V at every corner, 1.55 V and 1.45 V within 1 mV. Not built yet (``unbuilt:block:cyclic_stage``, ``cyclic_stage:spec:settling_error``).
   * - R2
     - In RST the output sits at ``vcm``, below ``vth_lo``, so D(1) is -1 for every input and AP(1) leaves the window.
     - serious
     - Comparator input switches take ``vin`` in SMP, and D(1) is strobed early in SMP.
     - Conversion at 1.95 V at ss_cold gives D(1) = +1 and 1.75 V after AP(1). Not built yet (``unbuilt:block:dac_switches``).
   * - R3
     - A stacked-diode cascode load loses its output resistance at the top of the window (34 dB at 2.15 V), while a bench at the reset point still reads over 60 dB.
     - serious
     - Wide-swing cascode mirrors with a cascode-bias terminal, and the gain row measured at the bottom, middle and top of the residue range.
     - Loop-gain bench at ss_cold with the output at 2.28 V reads 60 dB or more. The loop-gain bench on the extracted amplifier reads 66.0 dB at ss_cold with the output at 2.275 V and at least 62.5 dB at every corner and level (``doc/residue_amp.rst``).
   * - R4
     - A beta multiplier on res_xhigh_po moves its current by 1.5 to 2.2 times from typical to ff_hot, so the current row fails at ff_hot or settling fails at ss_cold.
     - serious
     - Current is budgeted at ff_hot and speed at ss_cold, and the bias spread is narrowed below 1.3 times from tt to ff_hot.
     - Power bench at ff_hot and settling bench at ss_cold, on the schematic and after extraction. Not built yet (``unbuilt:block:bias_generator``, ``cyclic_stage:spec:supply_current``).
   * - R5
     - Cs recharges too slowly in FB, leaving about 6 LSB of jump at each threshold, and the cycle table summed to 120 ns.
     - serious
     - FB is budgeted to 0.5 mV in 65 ns at ss_cold, and the unit capacitor is chosen from this budget. The cycle is 50, 5, 65 and 5 ns.
     - Settling bench on both sides of each threshold at every corner, printing ``fb_error_mv``. The amplifier's own bench (``amp_phases``) reads 0.14 and 0.58 mV at ss_cold after extraction, and up to 2.83 mV at ss_hot, so the row stays open (``cyclic_stage:spec:settling_error``).
   * - R6
     - With whole conversions repeated after the release, wake-up can only read 175 ns or 1675 ns, so a 400 ns bias reads as a failure.
     - serious
     - A wake-up bench repeats RST, SMP and AP(1) every 250 ns after the release.
     - Slowing the release in steps moves ``wake_ns`` in 250 ns steps. Not built yet (``cyclic_stage:spec:wakeup_time``).
   * - R7
     - If the release device is the clamp on the bias gates, shrinking it shortens wake-up, so the planted fault is never caught.
     - serious
     - The release device is the switch between the bias core and the held bias line.
     - Clean wake-up under 1 us at every corner and the patched copy over 2 us. Not built yet (``unbuilt:fault:release_device_shrunk``).
   * - R8
     - The plain fixed-point update of g has a slope near -1 and does not converge, and a negative e_off makes mode 4 read as zero.
     - serious
     - Newton solve with a stated tolerance that fails when it does not converge, rejection of all-low or all-high mode codes, and e_off kept at 8 LSB or more.
     - The published case returns g within 1e-5, and saturated or truncated codes fail. Not built yet (``unbuilt:calibration:mode_solver``).
   * - R9
     - With nothing built, the locked fault rows fail with nothing failing under them.
     - serious
     - The project's pending list holds only the locked rows that fail in this build, and ``unbuilt:`` rows hold every cell, fault and view not built yet.
     - Every CI run, which ends in ``SIGNOFF OPEN`` with each open row printed.
   * - R10
     - Thirty samples of four full mode conversions take about 70 CPU minutes, so CI takes about an hour on 2 cores.
     - serious
     - Each sample simulates only SMP and AP(1) of the four modes, and a behavioural loop converts the residues. One full conversion at tt checks the loop.
     - ``signoff run -j 2`` of the whole configuration ends in under 45 minutes. Not built yet (``cyclic_stage:spec:calibrated_dnl``).
   * - R11
     - Fault copies run on one core and re-extract into new folders, so they repeat the linearity runs.
     - serious
     - Transistor-level results are kept in ``build/`` under a hash of the netlist, models, corner and seed, and the solver faults name that folder in ``needs``.
     - A re-extraction in a scratch copy gets 30 hits, and each solver fault runs in under 5 minutes. Not built yet (``unbuilt:fault:solver_drops_gain_term``).
   * - R12
     - The solver fault leaves a step of 512 g LSB, which the DNL row sees only where g exceeds about 1.8e-3, and the typical corner may have less.
     - moderate
     - The row ``calibrated_dnl_corners`` runs the DNL at every corner, and the fault has a second entry against it.
     - At ss_hot the clean solver stays above -0.9 LSB and the patched copy falls below it. Not built yet (``unbuilt:fault:solver_drops_gain_term_corners``).
   * - R13
     - No corner pairs 1.62 V logic with a 3.63 V analog supply, where a weak level shifter sticks.
     - moderate
     - The level-shifter rows run at every pairing of the two supplies at every corner.
     - Level-shift bench switches at all four pairings at ss_cold. Not built yet (``cyclic_stage:spec:level_shifter_function``).
   * - R14
     - The Cs top plates sample the output against ``vcm`` in FB, while the summing node sits at ``vcm`` plus the amplifier offset, so every AP from AP(2) on adds Cs/Cf times the offset. RST cancels it in AP(1) alone. With an offset of -8 mV and a deliberate offset of 2 mV, mode 4 reads 2, -4 and -16 mV after AP(1) to AP(3), so every decision is low and the solver rejects a column that should calibrate. A bench that reads the offset from AP(1) cannot see it.
     - serious
     - The offset acts as a fixed input offset of half its value from AP(2) on. The deliberate offset is sized so that mode 4 stays 8 LSB clear of saturation with the amplifier offset included, and each mismatch sample carries its AP(2) offset into the behavioural loop.
     - The ideal-element study ``benches/studies/fb_offset.sp`` (ngspice, run here) prints 2.0, -4.0 and -16.0 mV, and 2.0, 4.0 and 8.0 mV without the offset. The fix is not built yet (``cyclic_stage:spec:calibrated_dnl``, ``unbuilt:calibration:mode_solver``).
   * - R15
     - At ss_cold the amplifier slews, so its error grows faster than the residue (0.5, 1.0 and 2.6 mV at 0.25, 0.5 and 0.75 V). The error modes see residues near 0 and 0.5 V only, so the constant-g loop leaves about 2 LSB of missing code below the 5/8 threshold, and the corner DNL row passes on the model.
     - serious
     - Transistor-level conversions beside the major-carry transitions run at every corner, and must agree with the behavioural loop within half an LSB.
     - Not built yet (``cyclic_stage:spec:calibrated_dnl_corners``, ``unbuilt:calibration:carry_codes``).
   * - R16
     - At 3.63 V analog with 1.62 V logic, a level shifter that rises in 9 ns and falls in 2 ns passes its 10 ns row but cuts AP to 43 ns. The 8.5 ns settling time constant then leaves 6.4e-3, or 8.6e-3 with the finite gain, against the 5e-3 limit. No stage corner pairs these supplies.
     - serious
     - The settling bench also runs at 3.63 V with 1.62 V at ss and -40 C, and a project row limits the shifter's rise-to-fall skew to what the AP and FB budgets spare.
     - Not built yet (``cyclic_stage:spec:settling_error``, ``cyclic_stage:spec:level_shifter_function``).
   * - R17
     - The wake-up bench stops at the first AP(1) within half an LSB. A start-up overshoot that passes through the band at 750 ns and leaves it again until 1500 ns reads as 750 ns, so the row passes while conversions started in between are several LSB wrong.
     - serious
     - Wake-up ends at the first AP(1) from which that residue and every later one stay within half an LSB, and the bench runs well past 1000 ns.
     - Not built yet (``cyclic_stage:spec:wakeup_time``).
   * - R18
     - Two bias core branches of 5 uA draw about 16 uA at ff_hot, 1.62 times their typical current, against 12 uA for the whole bias block. The two cascode-bias branches add as much again, so with the amplifier the stage draws about 152 uA against 150 uA.
     - serious
     - The core and cascode-bias branches run at 1 to 2 uA each at tt, and the amplifier's mirrors scale them up. The bias block is budgeted with its spread at ff_hot.
     - A project row holds the bias block's current to 12 uA at every corner, and the power bench holds the stage to 150 uA at ff_hot. Not built yet (``unbuilt:block:bias_generator``, ``cyclic_stage:spec:supply_current``).
   * - R19
     - If the bias core charges a discharged bias line through the release switch, the switch is a small part of the time constant, so shrinking it to the least size lengthens wake-up by at most 1.56 times and the planted fault survives.
     - serious
     - The bias line carries the capacitance of a row of columns, and the release device is its charging path. When ``pd`` falls it drives the line from a low-impedance replica of the bias for a one-shot and then hands it to the core, so a shrunk device leaves the line to the core and wakes it late. The wake-up bench starts from the DC state in power-down.
     - Wake-up within 1 us at every corner, and the copy with the release device at the least size fails the wake-up row. Not built yet (``unbuilt:block:bias_generator``, ``unbuilt:fault:release_device_shrunk``, ``cyclic_stage:spec:wakeup_time``).
   * - R20
     - A block schematic that places a schematic written from the same counts that draw the layout changes with the layout, so a Cf cut from 8 units to 7 in the layout code still matches and the fault survives.
     - serious
     - Block schematics are drawn in xschem from the kit's device symbols with their sizes on each instance, and never place a schematic written by the build. Each planted fault states the source it patches.
     - The capacitor network's schematic is drawn (``xschem/cap_network.sch``, outside the written set in ``xschem/primitives/``), and the fault ``cf_unit_removed``, which patches the layout code alone, fails LVS in every CI run. The input-pair and release faults are not built yet (``unbuilt:fault:input_pair_short_l``, ``unbuilt:fault:release_device_shrunk``).
   * - R21
     - The CI budget takes 21 s of CPU per simulated microsecond, measured without wire resistance. The corner carry conversions alone then take 11.4 CPU minutes against 8, and only a 1.5 times slowdown from the RC netlist fits in the hour on 2 cores.
     - moderate
     - Every cell is extracted with wire resistance (``parasitics = "rc"``) except the comparator, whose timing bench took about ten times as long with it, and whose decision time moved by 0.21 ns and trip point by 0.03 mV at tt when it was kept (``doc/comparator.rst``). The simulation rate is measured on the first extracted stage before the linearity bench is built, and the corner carry check compares residues after the first few cycles.
     - The time of ``signoff run -j 2`` is recorded at every landing. The amplifier, network and generator after RC extraction take about 130 s of CPU for each simulated microsecond (``amp_phases`` at a 0.5 ns step), six times the budget's rate, so the stage's rate must be measured before the linearity bench is sized (``unbuilt:block:cyclic_stage``, ``unbuilt:calibration:carry_codes``). The comparator's two benches take about 20 CPU minutes (``comparator_offset`` 9.7 and ``comparator_timing`` 10.7), against the 8 that the budget gives the loop-gain, comparator and level-shift benches together, and ``signoff run -j 2`` took 93.9 minutes beside a CI run, so the benches must be shortened before the stage's are added.
   * - R22
     - Each bias line is one feed finger and one diode finger. After the release hands the line from its replica to its own diode, the line must cover the random offset between the two with one finger's transconductance. In a reviewer's model with 40 mismatch seeds at tt, ``vbn`` met 500 ns in 25 to 29 seeds, the worst at 869 ns.
     - serious
     - Give each line several fingers on its feed and diode at the same current density, and hand over earlier, so that the offset and the line's own time constant both shrink.
     - Not built yet. The wake-up over mismatch rides on ``cyclic_stage:spec:wakeup_time``, whose reason states it.
   * - R23
     - The 24-finger tail copy has about 17 % sigma at tt, from the ``nbias`` follower and diode and the single feed and diode fingers. Three sigma low at ss_cold leaves about 8 uA against the 13 uA the amplifier needs, and three sigma high at ff_hot takes the amplifier past 90 uA.
     - serious
     - Use longer L in the NMOS chain that only ratios currents, more fingers on the ``vbp`` diode and feed, and a re-trimmed string, for a tail sigma of 8.7 % or less.
     - Not built yet. It rides on ``cyclic_stage:spec:settling_error`` and ``cyclic_stage:spec:supply_current``, whose reasons state it.
   * - R24
     - ngspice ignores the kit's temperature coefficient of res_xhigh_po, since the body is a voltage-dependent expression, so every corner figure of the bias carries a resistor that does not move with temperature. A reviewer's run with the declared coefficient patched into a copy of the resistor model moved the tail line by 1.54 times from ss_cold to ff_hot in place of 1.02.
     - serious
     - Keep the kit's models for the sign-off, and run the bias figures once more with the coefficient applied as a study, so that the design holds either way.
     - Not built yet. It rides on ``cyclic_stage:spec:supply_current``, whose reason states it.
   * - R25
     - The release one-shot is timed by a res_xhigh_po string. With the declared coefficient its 299 to 442 ns become about 233 to 518 ns, and a release that ends after 500 ns hands every line over too late.
     - serious
     - A timer whose coefficient cancels, or a release that ends when the lines have settled.
     - Not built yet. It rides on ``cyclic_stage:spec:wakeup_time``.
   * - R26
     - In a reviewer's model that starts with the core running, the tail line with the shrunk release device settles within 1 us at every corner, so the planted fault is caught only through the core's own restart from power-down.
     - moderate
     - The bias bench and the release study start from the DC state in power-down with the core off, as the stage does. ``python3 benches/studies/release_shrunk.py`` then shows 1523 ns at ss_hot and 1192 ns at ss_cold. The fault is planted with the stage's wake-up bench.
     - ``unbuilt:fault:release_device_shrunk``.
   * - R27
     - ``vcasn`` lies only 106 mV above ``vbn`` at ss_cold, where the sink's output conductance is already several times its saturated value, so the amplifier's gain may fall at the bottom of the swing.
     - moderate
     - A longer ``vcasn`` diode for about 300 mV of headroom.
     - The amplifier's 48-finger NMOS cascodes need little gate-source voltage, so the fold nodes sit 130 mV above ground at ss_cold and the gain holds 63.6 dB there at the bottom of the swing on the extracted cells (``loop_gain``). The longer diode is not built, and the headroom stays thin over mismatch.
   * - R28
     - If the replica gate switch opens with the release device, ``vbn`` takes a 7 mV step at the hand-over and settles at 638 ns in a reviewer's model, against 80 ns with the gate switch opening 10 ns later.
     - minor
     - Make the order explicit in the circuit and check it at every corner.
     - Not built yet. It rides on ``cyclic_stage:spec:wakeup_time``.
   * - R29
     - A multi-finger device entered as one instance with m takes a single mismatch draw for all its fingers, which overstates the spread of a 24-finger copy (20.5 % against 17.0 %) and of a replica.
     - minor
     - Enter each finger as its own draw in every mismatch bench.
     - The bias bench draws no mismatch. The comparator's offset rows run on the extracted netlist, one device a finger, and give a sigma of 6.0 mV at the lower threshold. The same bench on the schematic netlist, whose instances carry m, gave 9.6 mV and 14.4 mV on a first sizing, against 7.3 mV with one device of the whole width, in a study outside the project whose runs are not kept. The rule applies to the mismatch benches still to come (``cyclic_stage:spec:calibrated_dnl``).
   * - R30
     - The capacitor network tied the top plates of Cs1, Cs2 and Cf to one net, so the top-plate switches of R1 could not be placed and FB would share Cs's charge with Cf.
     - serious
     - The network has two top nets, ``sum`` for Cf and ``cs_top`` for Cs1 and Cs2, on separate metal-4 lines in alternate gaps, with 1.86 fF between them.
     - The extracted-capacitance check reads each capacitor to its own top net and the couplings. The amplifier's phase bench switches ``cs_top`` between ``sum`` and ``vcm``.
   * - R31
     - In a first amplifier layout the output's wiring passed 0.11 fF from the summing node. The amplifier's gain multiplies it, so the loop-gain probe reads it as local feedback, about 2.8 dB of gain from A C / C_sum.
     - moderate
     - The input pair is the top row with ``inn`` on its upper gate bar, and the tail cascode lies between it and the load.
     - The extraction shows no coupling from ``out`` to ``inn``. ``tests/test_residue_amp.py`` keeps the output's wiring 5 um below the summing node.
   * - R32
     - On the RC-extracted cells the operating point of the generator and the amplifier together took minutes of gmin stepping and failed at some corners, and the first phase bench took 1366 s of CPU at tt at a 50 ps step.
     - moderate
     - The amplifier's benches start from the generator and the amplifier solved apart (``benches/seeded_run.py``), hold the output with a source in place of a servo loop, solve with KLU, and step the phase bench at 0.5 ns.
     - ``tests/test_seeded_run.py``. The CI time is recorded at the landing.
   * - R33
     - The planted fault that cuts the input pair to L 0.5 um leaves the gain row met, since the cascodes set the folded cascode's gain.
     - moderate
     - None in the design, which is never made weaker to catch a fault. The fault runs with ``release = true`` and is listed as a miss in the pending list.
     - The fault's loop-gain run in a patched copy (``doc/residue_amp.rst``, Fault).
   * - R34
     - Against the nominal ratio, the phase bench counts the network's own coupling from the Cs bottom plates to ``sum`` (about 7.5e-3 in AP(1)) and the switches' charge injection as the amplifier's error.
     - moderate
     - Each AP step is taken as the difference from a zero-step companion and divided by the same difference around an ideal amplifier, which leaves g of the mode equations.
     - ``amp_phases``. After extraction it reads up to 3.4e-2 at ss_hot, an amplifier that slews at about 17 V/us, so the AP and FB rows stay stretch rows and the stage's settling row stays open.
   * - R35
     - A plain StrongARM comparator draws its pair's gate charge from ``inp`` as the strobe turns the tail on. Through the amplifier's output resistance and load the residue falls by about 30 mV while the latch decides, and the trip point sits 34 mV to 42 mV above the threshold over the corners. With the tail left floating between strobes it also creeps back for microseconds, which leaves about 100 uV on the residue at the end of FB.
     - serious
     - The tail resets to ``vdda`` with the latch nodes, and two NMOS devices on the strobe, their gates on ``inp`` and ``inn``, give back the pair's channel charge as the strobe rises.
     - ``comparator_trip_shift`` (at most 8.0 mV) and ``comparator_kickback`` (at most 5.0 uV) at every corner, and the offset rows through the same source (``doc/comparator.rst``).
   * - R36
     - At ngspice's default tolerance a comparator decision within about 1.5 mV of its trip point follows the integration error, and at 1e-4 within about 1 mV, so a bench of 1 mV overdrive reads a wrong decision or a late one when the time steps change.
     - moderate
     - The timing bench runs at a relative tolerance of 1e-5 and the offset bench, whose figure needs no better than its 1 mV step, at 1e-4.
     - ``tests/test_comparator_benches.py``: 2 ns delay lines on the outputs move the decision time by 2.0 ns, and 7 mV in series with ``inp`` moves both trip points by 7.00 mV.
   * - R37
     - The plan strobes the comparators at the end of AP, but no phase of the driver is named for it, and the stage's requests are ``rst``, ``smp``, ``amp`` and ``fb`` alone. A strobe made by a delay element spreads with the corner and the logic supply.
     - serious
     - The comparator takes a 3.3 V strobe that rises at the end of AP and falls 10 ns later, and one early in SMP for D(1). The phase driver makes it from the edges of its own 3.3 V phases, with no delay line, and holds it low in power-down.
     - Not built yet (``unbuilt:block:phase_driver``). The comparator's benches strobe it so.
   * - R38
     - The block builder gives every net a metal-4 track across the block, so the comparator carries 243 fF of wiring. With a strong tail, 1 fF of imbalance on ``xa`` or 3 fF on ``ob`` moves the trip point by 28 mV or 52 mV, and a first arrangement of the rows put it 45 mV below the threshold. The wiring also slows the set-reset latch on ``vddl`` and raises the supply current.
     - serious
     - The tail is 1 um by 1 um, which keeps the pair nearer weak inversion and cuts that sensitivity by three, and the rows are arranged for the least extracted trip point, 0.25 mV at tt from stiff sources. The speed and current are left open: the decision takes 4.25 ns to 8.74 ns and each comparator draws up to 4.24 uA at ff_hot. A compact layout of the latch with short local wiring is the fix.
     - ``tests/test_comparator_benches.py`` holds the extracted trip point within 2 mV. ``comparator_decision`` and ``comparator_current`` are stretch rows, and the misses stand on ``calibrated_dnl_corners`` and ``supply_current``.
   * - R39
     - Each comparator loads the residue with 22 fF in reset, its pair and the charge-returning device, where the amplifier's benches assume 10 fF. The load slows AP and FB, which the extracted amplifier already misses.
     - moderate
     - None in the comparator. The stage's settling bench carries the real comparators, and the comparator-input switch may open in FB.
     - Not built yet (``cyclic_stage:spec:settling_error``).
   * - R40
     - Every column strobes at once, and each comparator draws 15 fC to 23 fC from its threshold input in the first 5 ns, so a shared threshold line moves by the row's charge over its capacitance while the latches decide.
     - moderate
     - The charge is stated as the comparator's interface figure (``threshold_charge_fc``) for the design of the threshold lines, which lie outside the stage.
     - ``comparator_timing`` prints it at every corner.
