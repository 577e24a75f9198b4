# ----------------------------------------------------------------------------
# Makefile: builds, benches and tests of the Segmora SRAM macro
# ----------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG     := signoff/segmora.toml

CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETS  := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells netlists main test signoff sim sweeps sweep crossings plots clean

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

# The schematic column's wire loads and the column-load deck follow the drawn
# column, so both are typed out from its C-only extraction.
EXTRACTION := build/extracted/sram_column.spice

netlists: layout
	signoff extract $(CONFIG) sram_column
	$(PYTHON) spice/gen_netlists.py
	$(PYTHON) benches/gen_macro_decks.py
	$(PYTHON) benches/gen_trim_step.py
	$(PYTHON) benches/gen_column_load.py

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------

# A missed row (listed in signoff/pending) makes signoff sim exit 1, so the
# job is judged by its log: the bench must have printed its figures, and no
# row may be unmeasured.
main: netlists cells
	@mkdir -p build
	-signoff sim $(CONFIG) macro_typical --corner tt 2>&1 | tee build/main.log
	@grep -q '^macro_typical tt: correct_bits=' build/main.log || { echo "main: macro_typical gave no figures"; exit 1; }
	@! grep -q 'not measured' build/main.log || { echo "main: a row was not measured"; exit 1; }
	@grep -q '^row function_typical, met' build/main.log || { echo "main: the macro did not read every bit"; exit 1; }

test: cells
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: netlists cells
	signoff run $(CONFIG)

# One bench at one corner while designing: make sim BENCH=cell_snm CORNER=ss
BENCH  ?= macro_typical
CORNER ?= tt
sim: netlists cells
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Drawn column (Magic) and its plot
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout_plot

# Magic exits 0 after a Tcl error, so the log decides.
layout: cells
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sram_column.tcl \
	    < /dev/null > build/layout/sram_column.log 2>&1
	@! grep -q 'Error' build/layout/sram_column.log || \
	    { cat build/layout/sram_column.log; exit 1; }
	@grep '^sram_column: ' build/layout/sram_column.log

layout_plot: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/sram_column.gds \
	    doc/sram_column_layout.png

# ----------------------------------------------------------------------------
# Long sweeps, outside CI; results are recorded in runs/
# ----------------------------------------------------------------------------

sweeps: cells
	$(PYTHON) sweeps/cell_sizing.py

# Twenty dice of trimmed_read at tt, ss and ff, each beside the offset sigma
# of 30 sense-amplifier samples at the same corner. A macro run holds about
# 2.6 GB, so the dice run SWEEP_JOBS at a time. A die that misses a row is
# kept in the table; a die that printed no figures fails the table.
SWEEP_CORNERS := tt ss ff
SWEEP_JOBS    ?= 4

sweep: netlists cells layout
	@mkdir -p build/sweep
	set -e; for corner in $(SWEEP_CORNERS); do \
	    signoff sim $(CONFIG) sense_offset --corner $$corner -j $(SWEEP_JOBS) --out build/sweep/offset_$$corner; \
	    signoff sim $(CONFIG) trimmed_read --corner $$corner --samples 20 -j $(SWEEP_JOBS) \
	        --out build/sweep/dice_$$corner || echo "rows missed at $$corner, see the table"; \
	    $(PYTHON) scripts/sweep_table.py $$corner build/sweep/dice_$$corner/spec/trimmed_read \
	        build/sweep/offset_$$corner/spec/values.csv > build/sweep/dice_$$corner.md; \
	done
	cat build/sweep/dice_*.md

# Shortest bench of the cell, column, timer and decoder at the eight
# crossings of ss and ff with both supply ends and both temperatures.
CROSSINGS := build/crossings-budgets/crossings.toml

crossings: netlists cells
	$(PYTHON) scripts/crossings.py --out $(CROSSINGS)
	signoff validate $(CROSSINGS)
	signoff run $(CROSSINGS) -j 2 --out build/crossings-budgets/run

# Read energy of macro_typical split over one supply source for each block,
# and for the groups of ctrl, the decoder, the timer and the schematic
# columns. One macro run at tt through a scratch configuration (about 10 CPU
# minutes and 2.7 GB).
ENERGY_BLOCKS := build/energy_blocks

.PHONY: energy_blocks
energy_blocks: netlists cells layout
	$(PYTHON) scripts/energy_blocks.py run --out $(ENERGY_BLOCKS)

# ----------------------------------------------------------------------------
# Datasheet plots, from the records in runs/ and two short runs
# ----------------------------------------------------------------------------

# The butterfly reruns cell_snm at tt without mismatch, and the read waveform
# is one 40 ns macro run (about 2 CPU minutes and 2.7 GB). The failure plot
# needs the model's record, so it runs last and fails until that exists.
MODEL_RECORD  := runs/model_final-20261226.txt
WAVEFORM_DATA := build/plots/read_waveform/run/spec/read_waveform/tt/read_waveform.dat

plots: netlists cells layout
	$(PYTHON) scripts/plot_butterfly.py --simulate build/plots/butterfly doc/bitcell_butterfly.png
	$(PYTHON) scripts/plot_read_waveform.py simulate build/plots/read_waveform
	$(PYTHON) scripts/plot_read_waveform.py plot $(WAVEFORM_DATA) doc/read_waveform.png
	$(PYTHON) scripts/plot_trim.py split runs/signoff-20261226.txt doc/trim_split.png \
	    $(if $(wildcard $(MODEL_RECORD)),--model $(MODEL_RECORD))
	$(PYTHON) scripts/plot_trim.py failure $(MODEL_RECORD) doc/trim_failure.png

clean:
	rm -rf build
