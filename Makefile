# ------------------------------------------------------------------------
# Makefile   builds, tests and signs off eg_nearvt_carrycells
# ------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
PDK          ?= sky130A
MAGICRC      := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC        := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON       ?= $(or $(PYTHON_EXE),python3)

CELLS        := eg_inv_1 eg_nand3_1 eg_a21oi_1 eg_maj3_1 eg_ha_1 eg_fa_1
KIT_CELLS    := $(CELLS:eg_%=sky130_fd_sc_hd__%)
CORNERS      := tt_025C_0v50 ss_n40C_0v50
LIBRARY      := eg_nearvt_carrycells
PCELLS       := pcells/eg.tcl pcells/rules.tcl pcells/build_cell.tcl
CONFIG       := signoff/eg_nearvt_carrycells.toml
SWEEP        := tests/cases/pcell_sweep/instances.txt
SWEEP_CONFIG := signoff/eg_pcells.toml

GDS          := $(CELLS:%=build/gds/%.gds)
LEF          := $(CELLS:%=build/lef/%.lef)
LIBS         := $(CORNERS:%=build/lib/$(LIBRARY)__%.lib)
BLOCK        := build/block/6_final.gds

export PDK_ROOT

.PHONY: all cells extract edges char liberty verilog compare datasheets sweep views block block-timing carry-path test unit pins access diagonal implants signoff clean
.DELETE_ON_ERROR:

all: cells
	$(MAKE) extract
	$(MAKE) edges
	$(MAKE) char
	$(MAKE) liberty
	$(MAKE) verilog
	$(MAKE) compare
	$(MAKE) datasheets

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

# Input edge rows chosen from the stage-input edges of the paths in
# char/paths. The characteriser takes the committed char/edge_shapes.txt,
# which make views replaces.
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

# Every cell against its nearest kit cell, both as signoff extracts them
compare:
	signoff extract $(CONFIG) $(KIT_CELLS)
	tclsh char/compare.tcl $(CORNERS:%=--corner %) $(CELLS)

# Datasheet and delay chart of every cell, from the built Liberty, the kit
# comparison and the committed whole-path spread
datasheets:
	rm -rf build/datasheets
	tclsh char/datasheet.tcl --out build/datasheets $(LIBS:%=--lib %) \
		--comparison build/compare/kit_comparison.txt --paths char/path_errors.txt $(CELLS)

# Copies the rebuilt LEF, Liberty, Verilog, edge shapes, datasheets and
# comparison tables over the committed files. The path spread comes from
# make test.
views: $(LEF)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	mkdir -p lib doc/datasheets
	cp $(LIBS) lib/
	for cell in $(CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	cp build/char/edge_shapes.txt char/edge_shapes.txt
	cp build/datasheets/*.rst build/datasheets/*.svg doc/datasheets/
	cp build/compare/kit_comparison_tables.rst doc/kit_comparison_tables.rst
	if [ -s build/tests/path/path_errors.txt ]; then cp build/tests/path/path_errors.txt char/path_errors.txt; fi

# ------------------------------------------------------------------------
# Routed block eg_arith8
# ------------------------------------------------------------------------

block: $(BLOCK)

# Outputs of an earlier run are removed first, so a failed step leaves
# nothing for signoff to judge.
$(BLOCK): $(GDS) $(LEF) $(wildcard block/*) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) lib/$(LIBRARY)__tt_025C_0v50.lib
	@mkdir -p build/block
	rm -f build/block/6_final.* build/block/eg_arith8_routed.v build/block/eg_arith8.spef
	yosys -q -l build/block/synth.log block/synth.ys \
		|| { tail -20 build/block/synth.log; echo "make: eg_arith8 was not synthesised"; exit 1; }
	python3 block/check_cells.py lib/$(LIBRARY)__tt_025C_0v50.lib build/block/stat.json eg_arith8
	bash block/equiv.sh build/block/eg_arith8.v build/block/equiv.log
	openroad -exit -no_init -no_splash block/place_route.tcl >build/block/place_route.log 2>&1 \
		|| { tail -20 build/block/place_route.log; echo "make: eg_arith8 was not placed and routed"; exit 1; }
	@grep '^place_route:' build/block/place_route.log
	bash block/equiv.sh build/block/eg_arith8_routed.v build/block/equiv_routed.log
	$(PYTHON) block/stream_gds.py >build/block/stream_gds.log 2>&1 \
		|| { tail -20 build/block/stream_gds.log; echo "make: eg_arith8 was not streamed"; exit 1; }
	@tail -1 build/block/stream_gds.log
	$(PYTHON) tests/implant_check.py --top eg_arith8 build/block/6_final.gds

# Worst path of each sub-block at each corner, on the routed parasitics
block-timing:
	for corner in $(CORNERS); do \
		EG_STA_CORNER=$$corner EG_STA_LIB=lib/$(LIBRARY)__$$corner.lib \
		EG_STA_NETLIST=build/block/eg_arith8_routed.v EG_STA_SPEF=build/block/eg_arith8.spef \
		EG_STA_REPORT=build/block/timing_$$corner.txt \
		sta -no_init -exit block/sta.tcl >build/block/sta_$$corner.log 2>&1 \
			|| { tail -20 build/block/sta_$$corner.log; echo "make: eg_arith8 was not timed at $$corner"; exit 1; }; \
		grep '^block_timing:' build/block/sta_$$corner.log; \
	done

# The adder's carry path as a structural netlist with its routed wire
# capacitance. char/paths/ holds the committed copy, which the edge bench
# and tests/test_path.sh read.
carry-path: $(BLOCK)
	tclsh tests/block_path.tcl extract carry build/block/eg_arith8_routed.v build/block/eg_arith8.spef build/paths

# ------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------

test: unit pins access implants diagonal signoff

unit: cells sweep $(BLOCK)
	bash tests/run_magic_test.sh tests/test_pcells.tcl
	bash tests/test_sweep.sh
	bash tests/test_diagonal_abutment.sh
	bash tests/test_implant_check.sh
	bash tests/test_gate_near_edge.sh
	bash tests/test_pin_grid.sh
	bash tests/test_pin_access.sh
	bash tests/test_pin_escape.sh
	bash tests/test_char.sh
	bash tests/test_edge.sh
	bash tests/test_hand_inv.sh
	bash tests/test_compare.sh
	bash tests/test_datasheet.sh
	bash tests/test_off_current.sh
	bash tests/test_path.sh
	bash tests/test_stack.sh
	bash tests/test_block_synth.sh
	bash tests/test_block_flow.sh
	bash tests/test_block_timing.sh
	bash tests/test_block_path.sh

pins:
	python3 tests/pin_grid.py $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)

# OpenROAD's pin access to every signal pin of the catalogue, in both row
# orientations, from met1 on the platform's tracks
access: cells
	tclsh tests/pin_access.tcl --lef-dir build/lef
	$(PYTHON) tests/pin_escape.py $(LEF)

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
signoff: cells sweep $(BLOCK)
	status=0; \
	signoff run $(SWEEP_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
