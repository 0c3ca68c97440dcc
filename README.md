# SakCycleCells

SakCycleCells is a Python library of SKY130 layout primitives drawn with `klayout.db`. Each primitive is a function that takes sizes and returns a cell with its terminals labelled on metal, and each signed-off cell has an xschem schematic of the same sizes. The library is proved on a single-ended 1.5-bit cyclic ADC stage for column-parallel image-sensor readout.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | draws every cell (GDS in `build/gds`), netlists every xschem schematic (`build/xschem`) and extracts every cell (`build/extracted`) |
| `make test` | runs the unit tests and the whole sign-off, `signoff run signoff/cyclic_stage.toml` |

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
| Thick-oxide MOSFET | `mosfet.mosfet` | device (`nfet_g5v0d10v5` or `pfet_g5v0d10v5`), W per finger, L, fingers, dummies at each end, strap width |
| p-tap guard ring | `guard_ring.ptap_ring` | inner box, ring width, contact pitch, net |
| n-tap guard ring in an n-well | `guard_ring.nwell_ring` | inner box, ring width, contact pitch, net |

The MOSFET's sources are strapped on metal 1 above the diffusion, its drains below it, and its gates through a poly bar above the source strap. A dummy's gate and outer diffusion are tied to the source, so the dummy stays off.

## Signed-off cells

| Cell | Contents | Ports |
|---|---|---|
| `nmos_4x2_l1` | nfet_g5v0d10v5, 4 fingers of 2 um by 1 um, one dummy at each end, in a p-tap ring | `d g s vss` |
| `pmos_4x2_l1` | pfet_g5v0d10v5, 4 fingers of 2 um by 1 um, one dummy at each end, in an n-tap ring inside a p-tap ring | `d g s nw vss` |
| `nmos_1x1_lmin` | nfet_g5v0d10v5, one finger of 1 um at the least length of 0.5 um, in a p-tap ring | `d g s vss` |

Their schematics in `xschem/` are written by `python3 -m sakcyclecells.build` from the same sizes that draw the layout. After a change of sizes, run `make schematics` and commit the result. The sign-off checks that the committed schematics equal the ones just written.

## Folders

| Folder | Holds |
|---|---|
| `sakcyclecells/` | technology values, primitives and cells |
| `xschem/` | schematics and symbols |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | unit tests, `cases/` for own inputs, `fixtures/` for inputs taken from elsewhere, `faults/` for planted faults |
| `scripts/` | the primitive timing script (`make benchmark`) |
| `doc/` | design review table |
