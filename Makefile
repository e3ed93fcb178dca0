# ======================================================================
# Makefile   Build, views and sign-off of chelvo_sc
# ======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all gds mag lef lib verilog views block-netlist block-sim block reports signoff test unit clean

all: mag block signoff

# ----------------------------------------------------------------------
# Built views, all under build/
# ----------------------------------------------------------------------

gds:
	$(PYTHON) -m chelvo build --out build/gds

mag: gds
	rm -rf build/mag
	mkdir -p build/mag
	for gds in build/gds/*.gds; do \
	    cell=$$(basename $$gds .gds); \
	    GDS_DIR=build/gds MAG_DIR=build/mag SPICE_DIR=schematics \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) flow/magic/write_mag.tcl $$cell \
	        </dev/null >build/mag/$$cell.log 2>&1 && test -f build/mag/$$cell.mag \
	        || { cat build/mag/$$cell.log; echo "mag: no view of $$cell"; exit 1; }; \
	done

lef: gds
	$(PYTHON) -m chelvo.views.lef --gds build/gds --out build/lef

lib: gds
	$(PYTHON) -m chelvo.characterise --out build/lib

verilog:
	$(PYTHON) -m chelvo.views.verilog --out build/verilog --lib lib/chelvo_sc__tt_025C_1v80.lib

# ----------------------------------------------------------------------
# Own reports, compared with their committed copies by rebuilt
# ----------------------------------------------------------------------

reports: gds
	$(PYTHON) -m chelvo.spacing --gds build/gds --report build/reports/spacing.txt
	$(PYTHON) -m chelvo.redundancy --gds build/gds --report build/reports/redundancy.txt

# ----------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------

BLOCK    ?= build/block
IVERILOG ?= iverilog -Wall -g2005 -gspecify
OPENROAD ?= openroad
THREADS  ?= 2

block-netlist:
	$(PYTHON) flow/make_block.py --out $(BLOCK)

block-sim: block-netlist verilog
	$(IVERILOG) -o $(BLOCK)/chelvo_block_tb.vvp $(BLOCK)/chelvo_block_tb.v $(BLOCK)/chelvo_block.v \
	    $(BLOCK)/chelvo_block_model.v build/verilog/*.v
	vvp -n $(BLOCK)/chelvo_block_tb.vvp

block: block-sim lef lib
	$(PYTHON) flow/tech_lef.py --out $(BLOCK)/chelvo_tech.lef
	start=$$(date +%s%N); \
	BLOCK_DIR=$(BLOCK) $(OPENROAD) -no_init -threads $(THREADS) -exit flow/pnr.tcl >$(BLOCK)/pnr.log 2>&1 \
	    || { tail -n 40 $(BLOCK)/pnr.log; echo "block: place and route failed, see $(BLOCK)/pnr.log"; exit 1; }; \
	end=$$(date +%s%N); \
	grep '^pnr:' $(BLOCK)/pnr.log; \
	echo "block: place and route took $$(( (end - start) / 1000000 )) ms on $(THREADS) threads"
	$(PYTHON) flow/stream_gds.py --def $(BLOCK)/final.def --lef $(BLOCK)/chelvo_tech.lef build/lef/*.lef \
	    --gds build/gds/*.gds --out $(BLOCK)/final.gds

# ----------------------------------------------------------------------
# Committed views, refreshed from build/ when a change needs them
# ----------------------------------------------------------------------

views: lef lib
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) verilog
	cp build/verilog/*.v verilog/

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: lef lib verilog reports
	$(SIGNOFF) run signoff/chelvo.toml

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	$(MAKE) all

clean:
	rm -rf build
