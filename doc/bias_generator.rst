Bias generator
==============

The ``bias_generator`` block sets the currents of the residue amplifier. A threshold reference forces the gate-source voltage of one NMOS finger across a res_xhigh_po string, and four gate lines copy the reference current to the amplifier: the tail line ``vbp``, the sink line ``vbn`` and the cascode lines ``vcasn`` and ``vcasp``. In power-down the core is off and every line sits at its rail. When ``pd`` falls, a replica of each line at many times its current drives the line for a one-shot through its release device and then hands the line back to its own diode.

The schematic is ``xschem/bias_generator.sch``, drawn apart from the layout code, and the layout is drawn by ``sakcyclecells/blocks/bias_generator.py``.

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
     - 3.3 V analog supply, also the n-well of every PMOS
   * - ``vss``
     - supply
     - ground and substrate
   * - ``pd``
     - input
     - power-down at 3.3 V, high to power down
   * - ``vbp``
     - output
     - gate line of the amplifier's PMOS tail, vdda in power-down
   * - ``vbn``
     - output
     - gate line of the amplifier's NMOS sinks, vss in power-down
   * - ``vcasn``
     - output
     - gate line of the NMOS wide-swing cascodes, vss in power-down
   * - ``vcasp``
     - output
     - gate line of the PMOS wide-swing cascodes, vdda in power-down

Design
------

The core is a threshold reference. XMN2 follows the drain of XMN1 and a PMOS mirror of 2 um by 5 um (XMP1, XMP2) closes the loop, so XMN1 holds its gate-source voltage across a string of 7 res_xhigh_po units of 0.35 um by 20 um (1.03 Mohm) and the core current is V_GS/R. A beta multiplier on the same resistor, the form that the plan first named, moved its current by 2.46 to 2.72 times from ss_cold to ff_hot in the feasibility runs, which left the amplifier at about 88 uA of its 90 uA share at ff_hot. In the threshold reference V_GS and R rise together at the slow corners, so the tail line moves by 1.06 times from ss_cold to ff_hot and by 1.61 times over all five corners (table below). No resistor of another kind is needed, so the block uses the res_xhigh_po string primitive alone.

The simulator gives res_xhigh_po no temperature coefficient. The kit's model card declares tc1 of about -2.5e-3 per K on the body, but the body is a voltage-dependent expression, and ngspice leaves such a resistor at its nominal value at every temperature. The figures below carry that limitation. If silicon follows the declared coefficient, the current rises with temperature and the ff_hot corner carries more of it.

A follower (XMB1) and a diode (XMB2) copy the core gate onto ``nbias``, and every NMOS feed of the block takes its gate from ``nbias``. Only the resistor pulls the core gate down, so any further gate load there slows the core. Each line is one feed finger and one diode finger. The ``vbp`` diode XMP3 is the amplifier's tail finger (PMOS, 2 um by 1 um) and the ``vbn`` diode XMN4 its sink finger (NMOS, 2 um by 1 um), so the amplifier copies the lines at their own current density. The cascode diodes use fingers of 2 um by 5 um.

The start-up injects a small current from ``pdb`` into the core (XMS3) while the sense node is low. Once the core conducts, XMS1 pulls the sense node high and the injection stops, so no static current flows. The MOS capacitor XMS4 holds the sense node low during a supply ramp, without which the core can stay off at ss_cold.

In power-down XMD1 stops the core and XMD2 to XMD5 hold the lines at their rails. The release timer charges the MOS capacitor XMT1 from ``pdb`` through an 8-unit string, and ``release`` stays high for about 300 to 440 ns after ``pd`` falls. XMT2 clears the timer at once in power-down, so a short power-down still gives a full release.

Wake-up and the row model
-------------------------

The lines run along a row of columns, so each line carries the gate capacitance and the decoupling of that row. The bench models a row of 32 columns whose lines are driven by one generator: 3.2 pF on ``vbp``, 5.2 pF on ``vbn`` and 2.6 pF on each cascode line, and one column of the amplifier's real devices on each line (24 tail fingers, 48 sink fingers, 10 NMOS and 26 PMOS cascode fingers). With every column's generator on the line, each would drive only its share, so the model bounds the wake-up. The lines are gate lines whose voltage the block's own diodes set, so the bench loads them with the amplifier's devices that copy them and not with further diodes, which would take part of each line's current and move its voltage. A line's own diode carries about 1 uA, which would need microseconds to slew such a line.

Each line therefore has a replica built from its own finger, 48 fingers for ``vbp``, ``vcasn`` and ``vcasp`` and 96 for ``vbn``, fed at the same current density. While ``release`` is high the release devices join each line to its replica, which holds it at its operating point from a low impedance and supplies the slew current. The release device of the tail line is **XMREL_VBP**, two PMOS fingers of 2 um by 0.5 um. Its drive sets how fast ``vbp`` settles, and ``vbn`` and ``vcasn`` follow ``vbp``.

``python3 benches/studies/release_shrunk.py`` shows what the release device sets. It copies the schematic netlists, cuts XMREL_VBP to the least size that the MOSFET primitive draws (one finger of 0.42 um by 0.5 um), and runs the bias bench on both schematics at every corner with the transient run to 3.1 us. This run is a study on the schematic and gates nothing. The figure is the settling of ``vbp`` alone.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - Corner
     - XMREL_VBP as drawn
     - XMREL_VBP at 0.42 um by 0.5 um
   * - tt
     - 149 ns
     - 813 ns
   * - ss_hot
     - 211 ns
     - 1523 ns
   * - ss_cold
     - 219 ns
     - 1192 ns
   * - ff_hot
     - 99 ns
     - 765 ns
   * - ff_cold
     - 103 ns
     - 379 ns

At ss_hot and ss_cold the shrunk device leaves ``vbp`` settling later than the 1 us wake-up allows, before the first residue is even taken. The planted fault comes with the stage's wake-up bench.

Budget and rows
---------------

The project rows of the block are held by the bench ``benches/bias.sp`` on the extracted cell at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Row
     - Limit
     - Figure
   * - ``bias_current``
     - 0.54 to 1.5 uA
     - ``bias.iref_ua``, the current of one tail finger of 2 um by 1 um on ``vbp`` at 0.8 V source-drain
   * - ``bias_block_current``
     - at most 12 uA
     - ``bias.idd_ua``, the block's supply current, start-up leakage included
   * - ``bias_release_ns``
     - at most 500 ns
     - ``bias.release_ns``, from the fall of ``pd`` to the last line within 0.5 % of its final value and staying there
   * - ``bias_starts``
     - 1
     - ``bias.starts``, 1 when a copy started by a supply ramp with every node at 0 V ends with its tail finger within 1 % of the running copy's
   * - ``bias_powerdown_na``
     - at most 10 nA
     - ``bias.ipd_na``, the block's supply current with ``pd`` high

The least reference current comes from the amplifier. It needs 13 uA of tail at ss_cold for its feedback-phase settling and copies ``vbp`` with 24 tail fingers, so one finger must carry 13 / 24 = 0.54 uA. The greatest comes from the 12 uA share of the block at ff_hot. There the block draws 7.9 times its tail-finger current (6.91 uA against 0.871 uA in the table below), so the finger may carry at most 12 / 7.9 = 1.52 uA. The amplifier's own 90 uA share gives nearly the same bound, 90 / (2.43 x 24) = 1.54 uA for an amplifier that draws 2.43 times its tail. The row takes 1.5 uA.

The bench measures settling on the gate-source voltage of each line, vdda minus the line for ``vbp`` and ``vcasp`` and the line itself for ``vbn`` and ``vcasn``, since that voltage sets the amplifier's current. For the PMOS lines this band is about twice as tight as 0.5 % of the line's voltage to ground. The final value is the operating point of the same copy with ``pd`` low, and the transient runs from the DC state in power-down to 1 us after the fall of ``pd``.

Figures after extraction
------------------------

Every figure comes from ``signoff sim signoff/cyclic_stage.toml bias --corner CORNER`` on the cell extracted with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - Tail finger current (uA)
     - 0.864
     - 0.671
     - 0.822
     - 0.871
     - 1.083
   * - Block current (uA)
     - 6.98
     - 5.37
     - 6.75
     - 6.91
     - 8.78
   * - Power-down current (nA)
     - 0.57
     - 1.49
     - 0.49
     - 3.50
     - 0.61
   * - ``vbp`` settling (ns)
     - 142
     - 211
     - 226
     - 222
     - 95
   * - ``vbn`` settling (ns)
     - 422
     - 485
     - 446
     - 467
     - 392
   * - ``vcasn`` settling (ns)
     - 201
     - 277
     - 267
     - 228
     - 147
   * - ``vcasp`` settling (ns)
     - 158
     - 235
     - 290
     - 267
     - 153
   * - Start from 0 V
     - 1
     - 1
     - 1
     - 1
     - 1

The slowest line is ``vbn``, 15 ns inside the 500 ns row at ss_hot. On the schematic (``signoff sim signoff/cyclic_stage.toml bias --schematic --corner CORNER``) it settles in 128 to 237 ns, so the extracted wiring adds about 250 ns to it. The 24-finger tail gets 16.1 uA at ss_hot and 19.7 uA at ss_cold, against the 13 uA that the amplifier needs.

Hand formula
------------

To first order the core current is V_th/R. ``python3 benches/bias_hand.py`` reads the threshold of one core finger from the kit's model at the core's operating point (0.8187 V at 0.85 V gate and 2 V drain, tt), takes R from the kit's body and head values (7 units of 147.3 kohm), and compares V_th/R = 0.794 uA with the tail finger's current on the extracted block at tt, 0.864 uA, which is 8.9 % higher. The tail finger runs above the core because V_GS rises with the current above V_th and the feed sees a higher drain voltage. The check fails past 25 %, which catches a factor of 2 either way, and ``tests/test_bias_hand.py`` runs it.

Limits of the design
--------------------

The bench does not simulate device mismatch. A schematic-level run with the kit's mismatch model on 20 fixed seeds, made outside the project while the block was designed, found every line settled within 400 ns in only 1 of 20 seeds, with the slowest line at 1.25 us in the median seed at tt. Each line is one feed finger and one diode finger, and a replica of other fingers cannot match their random offset, so after the release each line drifts to its own value through its own diode. The same seeds gave the 24-finger tail copy an 18 % sigma at tt, so a die three sigma low at ss_cold would get about 9 uA of tail. Both call for line devices of more area, with the amplifier copying them at the same current density, before the stage's wake-up and settling are signed off over mismatch. The review of the change to a threshold reference (Design review of the cyclic stage plan, rows R22 to R29) reached the same cases and adds the one-shot's dependence on the resistor's temperature coefficient and the headroom of ``vcasn``. Those fixes are not built yet, and the pending reasons of the stage's wake-up, settling, supply-current and gain rows state them.

The row model's 2.6 pF on each cascode line assumed lighter cascodes than a first schematic sizing of the amplifier, made outside the project, which hangs 96 NMOS fingers on ``vcasn`` and 128 PMOS fingers on ``vcasp`` in each column. The wake-up must be run again with the amplifier's real loads once it is drawn.

The replicas take 488 of the block's 552 fingers, and the block measures 80 um by 142 um (11,400 um2), more than half of the stage's area goal. A lighter row model, or replicas for the two heavy lines alone, would shrink it.

One copy of the extracted block took 20 s of CPU for 200 ns of transient at tt in a timing run of ngspice alone, about 100 s per microsecond and twelve times as long as with capacitance alone, since the wire resistance of 600 fingers adds about 10,000 resistors. The bias bench holds two copies for 1.1 us at each corner, about 5 minutes a corner.
