# SakCycleCells build

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/cyclic_stage.toml

.PHONY: all gds schematics netlists extracted unit rules signoff crosscheck test clean benchmark

all: gds netlists extracted

# Draw every cell and write its schematic beside the GDS
gds:
	rm -rf build/gds build/schematics
	$(PYTHON) -m sakcyclecells.build --gds build/gds --xschem build/schematics

# Copy the freshly written primitive schematics over the committed ones
schematics: gds
	cp build/schematics/*.sch build/schematics/*.sym xschem/primitives/

# Netlist each committed schematic one at a time, since parallel xschem runs can drop files
netlists:
	rm -rf build/xschem
	mkdir -p build/xschem "$(HOME)/.xschem"
	for source in xschem/*.sch xschem/primitives/*.sch; do \
	  cell=$$(basename $$source .sch); \
	  echo "netlist: $$cell"; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	    -o build/xschem $$source > build/xschem/$$cell.log 2>&1 || exit 1; \
	  test -s build/xschem/$$cell.spice || { echo "no netlist for $$cell"; exit 1; }; \
	done

extracted: gds netlists
	signoff extract $(CONFIG)

unit:
	$(PYTHON) -m pytest -q tests

# Check that every drawn cell sits in closed guard rings
rules: gds
	$(PYTHON) -m sakcyclecells.guard_ring_rule build/gds/*.gds

signoff: gds netlists
	signoff run $(CONFIG)

# Compare the sign-off's comparator offset sigma with its hand estimate
crosscheck:
	$(PYTHON) benches/comparator_offset_check.py

test: gds netlists extracted unit rules signoff crosscheck

clean:
	rm -rf build

# Print the time to generate each primitive
benchmark:
	$(PYTHON) -m scripts.benchmark_primitives
