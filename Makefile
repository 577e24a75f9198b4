# ----------------------------------------------------------------------------
# Makefile: builds, benches and tests of the Segmora SRAM macro
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/segmora.toml

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS  := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells netlists main test signoff sim sweeps clean

all: netlists cells

# ----------------------------------------------------------------------------
# Leaf cell netlists
# ----------------------------------------------------------------------------

cells: $(CELL_NETS)

# Parallel runs need an undo buffer in memory, and HOME must hold .xschem.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; exit 1; }

# ----------------------------------------------------------------------------
# Typed-out netlists and decks (regular arrays, from their scripts)
# ----------------------------------------------------------------------------

netlists:
	$(PYTHON) spice/gen_netlists.py
	$(PYTHON) benches/gen_macro_decks.py

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

main: netlists cells
	signoff sim $(CONFIG) macro_typical --corner tt

test: cells
	$(PYTHON) -m pytest -q tests

signoff: netlists cells
	signoff run $(CONFIG)

# One bench at one corner while designing: make sim BENCH=cell_snm CORNER=ss
BENCH  ?= macro_typical
CORNER ?= tt
sim: netlists cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Long sweeps, outside CI; results are recorded in runs/
# ----------------------------------------------------------------------------

sweeps: cells
	$(PYTHON) sweeps/cell_sizing.py

clean:
	rm -rf build
