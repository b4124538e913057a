# ------------------------------------------------------------------------
# Makefile   builds, tests and signs off eg_nearvt_carrycells
# ------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
PDK          ?= sky130A
MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC        := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON       ?= $(or $(PYTHON_EXE),python3)

CELLS        := eg_inv_1 eg_nand3_1 eg_a21oi_1 eg_maj3_1 eg_ha_1 eg_fa_1
CORNERS      := tt_025C_0v50 ss_n40C_0v50
LIBRARY      := eg_nearvt_carrycells
PCELLS       := pcells/eg.tcl pcells/rules.tcl pcells/build_cell.tcl
CONFIG       := signoff/eg_nearvt_carrycells.toml
SWEEP        := tests/cases/pcell_sweep/instances.txt
SWEEP_CONFIG := signoff/eg_pcells.toml

GDS          := $(CELLS:%=build/gds/%.gds)
LEF          := $(CELLS:%=build/lef/%.lef)
LIBS         := $(CORNERS:%=build/lib/$(LIBRARY)__%.lib)

export PDK_ROOT

.PHONY: all cells extract edges char liberty verilog sweep views test unit pins access diagonal implants signoff clean
.DELETE_ON_ERROR:

all: cells
	$(MAKE) extract
	$(MAKE) edges
	$(MAKE) char
	$(MAKE) liberty
	$(MAKE) verilog

cells: $(GDS) $(LEF)

# ------------------------------------------------------------------------
# Layout, GDS and LEF
# ------------------------------------------------------------------------

# A failed cell script leaves no GDS, so the check below stops make.
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(PCELLS)
	@mkdir -p build/log
	rm -f build/gds/$*.gds build/lef/$*.lef
	EG_ROOT=$(CURDIR) EG_CELL=$* timeout 300 $(MAGIC) pcells/build_cell.tcl \
		</dev/null >build/log/$*.log 2>&1 || true
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef \
		|| { tail -20 build/log/$*.log; echo "make: Magic wrote no views for $*"; exit 1; }
	@sed -i '1i # $*.lef, written by Magic lef write through make cells from cells/$*/$*.tcl' build/lef/$*.lef
	@grep '^build_cell:' build/log/$*.log

# ------------------------------------------------------------------------
# PCell sweep: test structures and their schematics
# ------------------------------------------------------------------------

sweep: build/sweep/instances.txt

# The script writes the instance list last, so only a whole sweep counts.
build/sweep/instances.txt: $(SWEEP) tests/sweep_build.tcl tests/sweep_list.tcl $(PCELLS)
	@mkdir -p build/log
	rm -rf build/sweep
	EG_ROOT=$(CURDIR) timeout 300 $(MAGIC) tests/sweep_build.tcl \
		</dev/null >build/log/sweep.log 2>&1 \
		|| { tail -20 build/log/sweep.log; echo "make: the PCell sweep was not drawn"; exit 1; }
	@grep '^pcell_sweep: .* instances drawn' build/log/sweep.log

# ------------------------------------------------------------------------
# Extraction, characterisation, Liberty and Verilog
# ------------------------------------------------------------------------

extract: cells
	signoff extract $(CONFIG) $(CELLS)

# Input edge shapes from an eg_inv_1 chain. The characteriser takes the
# committed char/edge_shapes.txt, which make views replaces.
edges:
	tclsh char/edge.tcl build/char/edge_shapes.txt $(CORNERS:%=--corner %)

# Every cell at every corner in one job pool of CHAR_JOBS workers
char:
	tclsh char/run.tcl $(CORNERS:%=--corner %) $(CELLS)

# The writers read only the tables, so they never simulate.
liberty:
	for corner in $(CORNERS); do \
		tclsh char/liberty.tcl $$corner build/lib/$(LIBRARY)__$$corner.lib \
			$(foreach cell,$(CELLS),build/char/$$corner/$(cell)/$(cell).tables) || exit 1; \
	done

verilog:
	tclsh char/verilog.tcl build/lib/$(LIBRARY)__tt_025C_0v50.lib build/verilog $(CELLS)

# Copies the rebuilt LEF, Liberty, Verilog and edge shapes over the
# committed files
views: $(LEF)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	mkdir -p lib
	cp $(LIBS) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	cp build/char/edge_shapes.txt char/edge_shapes.txt

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------

test: unit pins access implants diagonal signoff

unit: cells sweep
	bash tests/run_magic_test.sh tests/test_pcells.tcl
	bash tests/test_sweep.sh
	bash tests/test_diagonal_abutment.sh
	bash tests/test_implant_check.sh
	bash tests/test_gate_near_edge.sh
	bash tests/test_pin_grid.sh
	bash tests/test_pin_access.sh
	bash tests/test_char.sh
	bash tests/test_edge.sh
	bash tests/test_hand_inv.sh
	bash tests/test_off_current.sh
	bash tests/test_path.sh
	bash tests/test_stack.sh

pins:
	python3 tests/pin_grid.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)

# OpenROAD's pin access to every signal pin of the catalogue, in both row
# orientations, from met1 on the platform's tracks
access: cells
	tclsh tests/pin_access.tcl --lef-dir build/lef

# Stands in where signoff's abutment places no diagonal neighbours
diagonal: cells
	$(PYTHON) tests/diagonal_abutment.py $(CELLS)

# Threshold implants and areaid.standardc of each cell, or the implants
# of one layout named by LAYOUT and TOP
ifdef LAYOUT
implants:
	$(PYTHON) tests/implant_check.py $(if $(TOP),--top $(TOP)) $(LAYOUT)
else
implants: cells
	status=0; \
	for cell in $(CELLS); do \
		$(PYTHON) tests/implant_check.py --areaid --top $$cell build/gds/$$cell.gds || status=1; \
	done; \
	exit $$status
endif

# Both runs go ahead, and either one's failure fails the target.
signoff: cells sweep
	status=0; \
	signoff run $(SWEEP_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
