# ITSAL cell library

PYTHON ?= $(shell if [ -x .venv/bin/python ]; then echo .venv/bin/python; elif [ -n "$$PYTHON_EXE" ]; then echo $$PYTHON_EXE; else echo python3; fi)
CONFIG := signoff/itsal.toml
# Cells with a layout generator; a cell with a schematic only waits for its layout
CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.py))))
# Source-coupled cells: their extracted netlists carry the island capacitors; the bias cell has no timing view
SCL_CELLS := $(filter itsal_mux2scl_% itsal_bufscl_% itsal_sclbias_%,$(CELLS))
SCL_GATES := $(filter-out itsal_sclbias_%,$(SCL_CELLS))
STATIC_CELLS := $(filter-out $(SCL_CELLS),$(CELLS))
TIMED_CELLS := $(STATIC_CELLS) $(SCL_GATES)
REFERENCE := sg13g2_mux2_1
CORNERS := typ_0p80V_25C slow_0p72V_m40C
export PYTHONPATH := $(CURDIR)

.PHONY: all layouts lef floorplan double-height extract char liberty libraries verilog datasheets platform block access views study scl-loads scl-sizing scl-spec scl-bias-candidates unit test signoff held clean

all: layouts lef liberty verilog datasheets block access

layouts:
	$(PYTHON) -m itsal.build layouts

lef: layouts
	$(PYTHON) -m itsal.build lef

# Source-coupled floorplan sketches among their neighbours, each run through the kit's DRC decks
floorplan: layouts
	$(PYTHON) -m itsal.floorplan drc

# The chosen double-height sketch placed by OpenROAD on double-height rows
double-height: lef
	$(PYTHON) -m itsal.floorplan place

# Netlists with parasitics that signoff simulates again, kit reference included, and the
# source-coupled cells' netlists with one capacitor per NWell island
extract: layouts lef
	signoff extract -D islands= $(CONFIG)
	signoff extract $(CONFIG) $(REFERENCE)
	$(PYTHON) -m itsal.scl.islands -o build/extracted_scl $(SCL_CELLS)

char: extract
	$(PYTHON) -m itsal.char $(TIMED_CELLS) $(REFERENCE)

liberty: char
	$(MAKE) --no-print-directory libraries

# Write each corner's library from the characterisation results and read it back against them
libraries:
	for corner in $(CORNERS); do \
	  $(PYTHON) -m itsal.views.liberty --char build/char --corner $$corner \
	    -o build/lib/$$corner/itsal_$$corner.lib $(TIMED_CELLS) || exit 1; \
	  $(PYTHON) -m itsal.views.libcheck --char build/char --corner $$corner \
	    --lib build/lib/$$corner/itsal_$$corner.lib $(TIMED_CELLS) || exit 1; \
	done

verilog: char
	$(PYTHON) -m itsal.views.verilog --char build/char --corner typ_0p80V_25C -o build/verilog $(TIMED_CELLS)

datasheets: char
	$(PYTHON) -m itsal.views.datasheet --char build/char -o build/datasheets $(TIMED_CELLS)

# Block of every listed row cell, placed and routed by OpenROAD
BLOCK := build/block
FLOW_ENV := PLATFORM_DIR=$(CURDIR)/build/platform RESULTS_DIR=$(CURDIR)/$(BLOCK)

platform: lef liberty
	$(PYTHON) -m itsal.block.platform

block: platform
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	start=$$(date +%s); \
	$(FLOW_ENV) DESIGN=every_cell DESIGN_CONFIG=$(CURDIR)/flow/every_cell.tcl VERILOG=$(CURDIR)/block/every_cell.v \
	  openroad -exit -no_init flow/block.tcl > $(BLOCK)/flow.log 2>&1 || { tail -30 $(BLOCK)/flow.log; exit 1; }; \
	$(PYTHON) -m itsal.block.report $(BLOCK) --verilog block/every_cell.v --seconds $$(( $$(date +%s) - start ))
	$(PYTHON) -m itsal.block.stream $(BLOCK)/6_final.def --platform build/platform -o $(BLOCK)/6_final.gds

# Access points per pin, from OpenROAD and from a KLayout query on the LEF shapes
access: block
	$(FLOW_ENV) openroad -exit -no_init flow/pin_access.tcl > $(BLOCK)/pin_access.log 2>&1 || { tail -30 $(BLOCK)/pin_access.log; exit 1; }
	grep '^pin_access:' $(BLOCK)/pin_access.log
	$(PYTHON) -m itsal.access $$(ls build/lef/itsal_*.lef | grep -v itsal_site.lef) -o $(BLOCK)/access_klayout.csv

# Refresh the committed views from a fresh build
views: all
	mkdir -p views/lef views/lib views/verilog views/datasheets
	cp build/lef/*.lef views/lef/
	for corner in $(CORNERS); do cp build/lib/$$corner/*.lib views/lib/; done
	cp build/verilog/*.v views/verilog/
	cp build/datasheets/*.rst views/datasheets/

study: char access
	$(PYTHON) -m itsal.study.table --char build/char --block $(BLOCK) -o doc/study/table.rst

# Source-coupled loads in a whole gate, and the table of the last signoff run's source-coupled rows
scl-loads:
	$(PYTHON) -m itsal.scl.loads -o doc/study/scl_loads.rst

scl-sizing:
	$(PYTHON) -m itsal.scl.sizing -o doc/study/scl_sizing.rst

# Every rejected bias cell candidate on the bias benches (256 ngspice runs, not in CI)
scl-bias-candidates:
	$(PYTHON) -m itsal.scl.bias_candidates

scl-spec:
	$(PYTHON) -m itsal.scl.summary --run "signoff run $(CONFIG) on the extracted gates with the bias cell's schematic, $$(date -u +%F)" -o doc/study/scl_spec.rst

unit: all
	$(PYTHON) -m pytest

signoff: all
	signoff run $(CONFIG)

# Source-coupled pending rows whose figure the last signoff run left worse than stated
held:
	$(PYTHON) -m itsal.scl.held --report build/signoff/itsal/report.json --pending signoff/pending --config $(CONFIG)

test: unit signoff held

clean:
	rm -rf build
