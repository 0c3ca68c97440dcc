# SakCycleCells

SakCycleCells is a Python library of SKY130 layout primitives drawn with `klayout.db`. Each primitive is a function that takes sizes and returns a cell with its terminals labelled on metal, and each signed-off cell has an xschem schematic of the same sizes. The library is proved on a single-ended 1.5-bit cyclic ADC stage for column-parallel image-sensor readout.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | draws every cell (GDS in `build/gds`), netlists every xschem schematic (`build/xschem`) and extracts every cell with its wire resistance and capacitance (`build/extracted`) |
| `make test` | runs the unit tests, the whole sign-off, `signoff run signoff/cyclic_stage.toml`, and the comparison of the sign-off's comparator offset with its hand figure |

`.ci/run` installs the Python package and its test tools in `build/venv`, installs the Debian packages it needs, and then runs `make test`. Use it the same way on your own machine.

The flow needs these tools on `PATH`, with `PDK_ROOT` pointing at a folder that holds `sky130A`:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification table and the planted faults |
| `xschem` | netlisting the schematics |
| `magic`, `netgen` | extraction and LVS, called by `signoff` |
| `ngspice` | the benches |
| Python 3.10 or later with `klayout`, `numpy` and `pytest` | drawing the cells and the unit tests |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Until every open item is met, the project stands at `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its reason.

## Drawing a primitive

```python
from sakcyclecells.draw import new_layout
from sakcyclecells.mosfet import mosfet

layout = new_layout()
cell = mosfet(layout, "m1", "nfet_g5v0d10v5", w=2.0, l=1.0, fingers=4, dummies=1)
layout.write("m1.gds")
```

A size that the kit forbids raises `LayoutError` with the parameter's name and its limit. Every shape is drawn on the 5 nm grid.

| Primitive | Function | Parameters |
|---|---|---|
| Thick-oxide MOSFET | `mosfet.mosfet` | device (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`), W per finger, L, fingers, dummies at each end, strap width, dummy net |
| p-tap guard ring | `guard_ring.ptap_ring` | inner box, ring width, contact pitch, net |
| n-tap guard ring in an n-well | `guard_ring.nwell_ring` | inner box, ring width, contact pitch, net |
| Matched pair | `matched_pair.matched_pair` | device, W per finger, L, fingers of each side, dummies, pattern (`interdigitated` or `common_centroid`), net names, dummy net |
| Wide-swing cascode mirror | `cascode_mirror.cascode_mirror` | device, mirror W, L and fingers, ratio, cascode W, L and fingers, dummies, pattern, net names |
| Transmission gate | `transmission_gate.transmission_gate` | NMOS and PMOS W per finger, L and fingers, dummies, net names, substrate net |
| MiM unit array | `mim_array.mim_array` | unit W and L, count of each capacitor, pattern (rows of names or `common_centroid`), dummy ring, gap, top and dummy nets |
| res_xhigh_po string | `resistor_string.resistor_string` | unit W and L, count, `series` or `taps`, dummies at each end, gap |

Every transistor primitive is built on one finger row (`mosfet.finger_row`). Each diffusion net is strapped on a metal-2 bar above the row, and each gate net on a poly bar with a metal-1 strap, the first gate net above the row and a second one below it. Where the upper gate net is also a diffusion net, its bar is joined to its strap. A lower gate net that is also a diffusion net keeps a pin of its own on its bar, which the block's routing joins to the strap, so a cross-coupled pair is drawn as a matched pair with each gate on the other side's drain. A dummy's gate and outer diffusion go to the dummy net on a strap of their own. The dummy net is the rail by default (`vss` for an NMOS, `vdd` for a PMOS), so the dummy stays off and adds no capacitance to a source that carries a signal, such as the tail of an input pair. Give the source's name as the dummy net only where the source is itself the rail. A signed-off cell ties the dummy strap to the guard ring of its net with a via at each side of the ring (`guard_ring.guarded` with `ties`). Primitives are joined by vertical metal-3 links (`route.link`).

The matched pair is drawn in units of two fingers around one drain, with the source shared. An interdigitated pair needs equal units on both sides, and a common-centroid pair an even count of units on each side (fingers in multiples of 4). Give both gates one net name for a mirror. The cascode mirror places its mirror pair at the bottom and the reference and output cascodes above it. The mirror gates are driven from the input node at the top of the reference cascode, and the cascode gates come out on their own bias terminal (`vcas`), so the output keeps its resistance near the top of the swing. Every dummy of the mirror, those of the cascodes too, sits on the rail `s` and is linked to the mirror pair's source strap. The transmission gate places the PMOS in its own n-well ring above the NMOS and brings out both gates. Its NMOS dummies go to `vss` and its PMOS dummies to the well, tied to the n-well ring.

## Signed-off cells

| Cell | Contents | Ports |
|---|---|---|
| `nmos_4x2_l1` | nfet_g5v0d10v5, 4 fingers of 2 um by 1 um, one dummy at each end, in a p-tap ring | `d g s vss` |
| `pmos_4x2_l1` | pfet_g5v0d10v5, 4 fingers of 2 um by 1 um, one dummy at each end, in an n-tap ring inside a p-tap ring | `d g s nw vss` |
| `nmos_1x1_lmin` | nfet_g5v0d10v5, one finger of 1 um at the least length of 0.5 um, in a p-tap ring | `d g s vss` |
| `pair_p_cc` | common-centroid pfet_g5v0d10v5 pair, 4 fingers of 2 um by 1 um on each side, one dummy at each end | `s da db ga gb nw vss` |
| `pair_n_id` | interdigitated nfet_g5v0d10v5 pair, 2 fingers of 1 um by 0.5 um on each side, two dummies at each end | `s da db ga gb vss` |
| `mirror_n_ws` | NMOS wide-swing cascode mirror, ratio 1, mirror 2 fingers of 2 um by 1 um, cascodes 2 fingers of 2 um by 0.5 um | `iin iout vcas s vss` |
| `mirror_p_ws` | PMOS wide-swing cascode mirror, ratio 2, common-centroid mirror of 4 and 8 fingers of 2 um by 1 um | `iin iout vcas s nw vss` |
| `tgate_2n6p` | transmission gate, NMOS 2 fingers and PMOS 6 fingers of 2 um by 0.5 um | `a b gn gp nw vss` |
| `mim_array_2x2` | two cap_mim_m3_1 capacitors of 2 units of 2 um by 2 um, common-centroid, in a dummy ring | `top a b vss` |
| `cap_network` | Cs1 and Cs2 of 4 units and Cf of 8 units of 4 um by 4 um, common-centroid 4 by 4 core in a dummy ring, Cf's top plates on `sum` and those of Cs1 and Cs2 on `cs_top` | `sum cs_top cs1 cs2 cf vss` |
| `rstring_8x0p69_l12` | 8 res_xhigh_po units of 0.69 um by 12 um in series, one dummy at each end | `p m vss` |
| `rtaps_4x0p35_l6` | 4 res_xhigh_po units of 0.35 um by 6 um with every junction tapped, two dummies at each end | `p m t1 t2 t3 vss` |
| `bias_generator` | threshold reference on a res_xhigh_po string with start-up, power-down and replica release of four gate lines | `vdda vss pd vbp vbn vcasn vcasp` |
| `residue_amp` | folded-cascode amplifier, PMOS input pair, wide-swing cascode mirror load, power-down, 398 fingers | `vdda vss pd inp inn out vbp vbn vcasn vcasp` |
| `comparator` | StrongARM latch with an NMOS input pair, a tail reset to vdda and two charge-returning devices on the strobe, two inverters on vdda and a NOR set-reset latch on vddl in an n-well ring of its own (`doc/comparator.rst`) | `vdda vddl vss strobe inp inn q qb` |

The schematics of the primitive cells, which hold nothing but their devices, are in `xschem/primitives/`. They are written by `python3 -m sakcyclecells.build` from the same sizes that draw the layout. After a change of sizes, run `make schematics` and commit the result. The sign-off checks that the committed schematics equal the ones just written.

A block's schematic is drawn in xschem as a source of its own, apart from its layout code, from the kit's device symbols with the sizes on each instance. LVS then compares two independent descriptions, and a size or a connection that one of them gets wrong fails. `xschem/cap_network.sch` places Cs1, Cs2 and Cf as cap_mim_m3_1 devices of 4, 4 and 8 units of 4 um by 4 um, Cf from `sum` and Cs1 and Cs2 from `cs_top`, and the 20 dummy units with both plates on `vss`. `xschem/bias_generator.sch` draws the bias generator by function, its dummies included.

The capacitor network and the choice of its unit are described in `doc/cap_network.rst`, and the bias generator, its row model, rows and figures in `doc/bias_generator.rst`. The residue amplifier, its sizes, operating point, testbenches, loop-gain probe, rows and figures are described in `doc/residue_amp.rst`.

## Drawing a block

A block of transistors and resistor strings is drawn by `block.block(layout, name, rows, ports)`. Give the rows from the bottom up, each a list of `block.Transistor` (device, finger W and L, fingers, drain, gate, source, dummies), `block.Pair` (a matched pair from the matched-pair primitive), `block.Mirror` (a wide-swing cascode mirror from the cascode-mirror primitive) and `block.Resistor` (unit W and L, count, plus and minus nets) items. The dummies of a pair and of a mirror go to the rail of their kind. NMOS transistors and resistors go in the lower rows and PMOS transistors in the upper rows, which share one n-well ring on the supply. The whole block sits in a p-tap ring on ground, and a tap strip lies between every two rows of one kind, so every diffusion stays within the latch-up distance of a tap.

PMOS rows may sit on more than one supply. Give `supplies`, one net for each row (None for the default supply and for an NMOS row), and keep the PMOS rows of each supply next to each other. Each group of rows is placed in an n-well ring of its own on its supply, the groups are stacked with the kit's n-well spacing between their rings, and the dummies, tap strips and rail tracks of a row go to its own supply. A supply that is not a port, or a group of rows split by another supply's rows, raises `LayoutError`.

The routing runs over the rows. Every net gets one metal-4 track near the middle of its pins, and each pin rises or drops to it on a metal-3 vertical, which may share its x only with a vertical of its own net where the two meet, and which keeps clear of the metal 3 inside a mirror. The supply and ground get a track for each row of their kind, dropped onto the ring at both sides. A transistor's straps run the whole row, so each terminal has room for its vertical. Where verticals of other rows cross a transistor of one or two fingers, give it `room`, the count of further verticals that its straps leave space for. A net with a single pin that is no port, or a pin with no room for its vertical, raises `LayoutError`. The ports are labelled on their tracks on metal 4.

The rings and strips have a contact every 8 um, since taps carry no current and every contact adds nodes to the RC netlist.

## Switch on-resistance

The transmission gate is sized for the DAC and the other stage switches, whose FB settling budget asks for less than 3.7 kohm at ss_cold. The bench `benches/switch_resistance.sp` drives both gates to the rails, holds 1 mV across the extracted gate and sweeps the common level over the residue window, 1.02 V to 2.28 V. The project row `switch_on_resistance` holds the largest on-resistance to 3.7 kohm at every corner. The PMOS side carries the signal in the middle of the window, so its 6 fingers set the peak.

| Corner | Largest on-resistance of `tgate_2n6p` |
|---|---|
| tt | 1.31 kohm |
| ss_hot | 2.03 kohm |
| ss_cold | 2.67 kohm |
| ff_hot | 1.02 kohm |
| ff_cold | 0.79 kohm |

These figures come from `signoff sim signoff/cyclic_stage.toml switch_resistance --corner CORNER` on the cell extracted with wire resistance. With 4 PMOS fingers the peak at ss_cold was 3.67 kohm, too close to the limit.

## Checks against hand figures

`make test` extracts every cell (`make extracted`) before the unit tests. Three tests then compare extracted cells with hand calculations from the kit's values, each by a second simulation in ngspice with the tt models. A fourth compares the amplifier's gain from the loop-gain probe with its open-loop gain in a deck of its own, `python3 benches/loop_gain_check.py`, within 1 dB. After the sign-off, `make crosscheck` compares the comparator's offset sigma with the input pair's hand figure.

| Check | Command | Hand figure | Limit |
|---|---|---|---|
| Capacitance of Cs1, Cs2 and Cf, each to its top net | `python3 benches/extracted_capacitance.py` (AC at 1 MHz on `build/extracted/cap_network.spice`) | units of 2.0 fF/um2 on (w + 0.15 um) by (l + 0.15 um) | 5 % |
| Resistance of each string | `python3 benches/extracted_resistance.py` (DC at 1 uA on `build/extracted/CELL.spice`, 25 C) | 2000 ohm/sq on the effective body, plus the kit's head resistance at each end | 5 % |
| Bias reference | `python3 benches/bias_hand.py` (operating point of `build/extracted/bias_generator.spice` with one tail finger at 0.8 V) | V_th of one core finger from the model over the 7-unit string's hand resistance | 25 % |
| Amplifier gain | `python3 benches/loop_gain_check.py` (the `loop_gain` bench through `signoff sim` at tt with the output at 1.65 V, and an open-loop deck of the same extracted cells) | -v(out) / v(inn) at 100 Hz with `inn` driven through 1 F | 1 dB |
| Comparator offset sigma | `make crosscheck`, `python3 benches/comparator_offset_check.py` (both sigma rows of the sign-off's 30 samples, after `signoff run`) | sqrt(2) x 8.2 mV um / sqrt(4 um2) = 5.8 mV, the input pair alone with the kit's threshold mismatch | 0.625 to 1.6 times |

The capacitance and resistance checks read the netlist with its wire resistors and map each piece of a net (`sum__label4xt14`) back to its net before they sort the units. They fail on any line that is not a complete element, on a unit between the wrong nets, and on any warning or error that ngspice prints. With the cells extracted with wire resistance, `python3 benches/extracted_capacitance.py` gives Cs1, Cs2 and Cf 1.3 % over the hand figure, the coupling of the metal-4 contacts and lines to the bottom plates. It also prints the coupling of each bottom plate to the other top net and the coupling between `sum` and `cs_top`, which have no limit. `python3 benches/extracted_resistance.py` gives both strings within 0.07 % of theirs, the wire resistance in series.

The capacitor network also checks, before it draws, that the centroids of Cs1, Cs2 and Cf coincide within one grid step. The planted fault `cf_unit_removed` (`tests/cases/faults/`) removes one Cf unit from the layout code alone, so the drawn schematic still holds 8 units, and LVS must report it.

## Guard-ring rule

RC extraction cannot see a missing guard ring, so `make rules` runs a layout rule on every drawn cell (`python3 -m sakcyclecells.guard_ring_rule FILE.gds ...`). Every device (MOS gate, MiM capacitor or poly resistor) must lie inside a closed p-tap ring, and every n-well with PMOS devices must hold a closed n-tap ring around them. A PMOS gate that lies outside every n-well has no n-tap ring and fails as missing. Each side of every closed ring must also hold a tap contact with local interconnect, an mcon and metal 1 over it, and that metal 1 must reach a labelled net through the via stack, so a ring that floats fails as open. A finding starts with `guard ring open` or `guard ring missing` and names the cell, and the command exits non-zero. A missing or unreadable GDS, or a cell with no devices, fails too. The rule does not check which net the label names, the spacing of the contacts or the width of the ring.

The planted fault `guard_ring_segment_deleted` (`tests/cases/faults/`) deletes a segment of the transmission gate's n-tap ring, and the sign-off checks that the rule reports it.

## Folders

| Folder | Holds |
|---|---|
| `sakcyclecells/` | technology values, primitives, block assembly and cells |
| `sakcyclecells/blocks/` | one file a block, composing primitives, with its sizes |
| `xschem/` | drawn block schematics and symbols, and in `primitives/` those written from the primitive cells' sizes |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | unit tests, `cases/` for own inputs with the planted faults in `cases/faults/`, `fixtures/` for inputs taken from elsewhere |
| `scripts/` | the primitive timing script (`make benchmark`) |
| `benches/` | ngspice decks and bench commands |
| `benches/studies/` | studies that gate nothing, the ideal-element studies of the plan and the release device at its least size |
| `doc/` | block documents and the design review table |
