# ======================================================================
# Makefile   Build, views and sign-off of chelvo_sc
# ======================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN  ?= netgen

.PHONY: all gds mag lef lib verilog views block-netlist block-sim block lvs-block reports signoff test unit clean FORCE

all: mag block lvs-block signoff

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
STREAM    = $(PYTHON) flow/stream_gds.py --def $(BLOCK)/final.def --lef $(BLOCK)/chelvo_tech.lef build/lef/*.lef \
            --gds build/gds/*.gds --out $(BLOCK)/final.gds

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
	$(STREAM)

# ----------------------------------------------------------------------
# Device-level LVS of the routed block
# ----------------------------------------------------------------------

# Each step is a file target, so a change to a schematic or to the setup
# reruns netgen and the audit only, and none of them reruns place and
# route. The audit runs every time.

LVS            ?= build/lvs
LVS_SCHEMATICS ?= $(sort $(wildcard schematics/*.spice))
CELL_GDS        = $(wildcard build/gds/chelvo_sc__*.gds)
GREP_MASTER    ?= chelvo_sc__decap_4
CELLS_ALL       = $(PYTHON) -c 'from chelvo.library import CELLS; print(*CELLS)'
CELLS_EMPTY     = $(PYTHON) -c 'from chelvo.library import CELLS; print(*[name for name in CELLS if CELLS[name].empty])'

$(BLOCK)/final.def $(BLOCK)/final.v:
	@echo "lvs-block: no $@, run make block first"; exit 1

$(BLOCK)/final.gds: $(BLOCK)/final.def $(CELL_GDS)
	$(STREAM)

$(LVS)/chelvo_block.spice: $(BLOCK)/final.gds flow/lvs_block.tcl
	mkdir -p $(LVS)/log
	start=$$(date +%s%N); \
	BLOCK_GDS=$(BLOCK)/final.gds LVS_DIR=$(LVS) \
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) flow/lvs_block.tcl </dev/null >$(LVS)/log/chelvo_block.log 2>&1 \
	    || { rm -f $@; tail -n 20 $(LVS)/log/chelvo_block.log; echo "lvs-block: extraction of the block failed"; exit 1; }; \
	end=$$(date +%s%N); \
	echo "lvs-block: Magic extracted the block in $$(( (end - start) / 1000000 )) ms"

# Each library cell is extracted alone from the block GDS, as it is
# placed there. A cell that the block does not place stops the loop.
$(LVS)/alone.done: $(BLOCK)/final.gds flow/lvs_block.tcl chelvo/library.py
	rm -rf $(LVS)/alone $@
	mkdir -p $(LVS)/alone $(LVS)/log
	cells=$$($(CELLS_ALL)) && test -n "$$cells" || { echo "lvs-block: no cell list from chelvo.library"; exit 1; }; \
	start=$$(date +%s%N); \
	for cell in $$cells; do \
	    BLOCK_GDS=$(BLOCK)/final.gds LVS_DIR=$(LVS) \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) flow/lvs_block.tcl $$cell </dev/null >$(LVS)/log/$$cell.log 2>&1 \
	        || { tail -n 20 $(LVS)/log/$$cell.log; echo "lvs-block: extraction of $$cell alone failed"; exit 1; }; \
	done; \
	end=$$(date +%s%N); \
	echo "lvs-block: Magic extracted the cells alone in $$(( (end - start) / 1000000 )) ms"
	touch $@

# The list is rewritten only when it changes, so that dropping a
# schematic from LVS_SCHEMATICS reruns netgen.
$(LVS)/schematics.txt: FORCE
	mkdir -p $(LVS)
	echo $(LVS_SCHEMATICS) | cmp -s - $@ || echo $(LVS_SCHEMATICS) >$@

$(LVS)/chelvo_block.out: $(LVS)/chelvo_block.spice $(BLOCK)/final.v $(LVS_SCHEMATICS) $(LVS)/schematics.txt \
                         netgen/chelvo_setup.tcl flow/netgen_block.tcl chelvo/library.py
	empty=$$($(CELLS_EMPTY)) || { echo "lvs-block: no list of empty cells from chelvo.library"; exit 1; }; \
	LVS_LAYOUT=$(LVS)/chelvo_block.spice LVS_SOURCE=$(BLOCK)/final.v LVS_SETUP=netgen/chelvo_setup.tcl \
	LVS_REPORT=$@ LVS_SCHEMATICS="$(LVS_SCHEMATICS)" LVS_EMPTY="$$empty" \
	$(NETGEN) -batch source flow/netgen_block.tcl </dev/null >$(LVS)/netgen.log 2>&1 \
	    || { rm -f $@; tail -n 20 $(LVS)/netgen.log; echo "lvs-block: netgen did not run"; exit 1; }
	grep '^netgen_block:' $(LVS)/netgen.log

# A setup line that netgen skips is left to the audit, which names it
# beside what else differs, and make stops after the audit in any case.

lvs-block: $(LVS)/chelvo_block.spice $(LVS)/alone.done $(LVS)/chelvo_block.out
	mkdir -p build/reports
	$(PYTHON) -m chelvo.lvs audit --layout $(LVS)/chelvo_block.spice --alone $(LVS)/alone \
	    --source $(BLOCK)/final.v --schematics $(LVS_SCHEMATICS) --gds $(BLOCK)/final.gds \
	    --setup netgen/chelvo_setup.tcl --json $(LVS)/chelvo_block.json --log $(LVS)/netgen.log \
	    --comparison $(LVS)/chelvo_block.out --report build/reports/lvs_audit.txt
	@source=$$(grep -c '^ $(GREP_MASTER) ' $(BLOCK)/final.v); \
	layout=$$(grep -c ' $(GREP_MASTER)$$' $(LVS)/chelvo_block.spice); \
	audit=$$(awk '$$1 == "$(GREP_MASTER)" && $$2 ~ /^[0-9]+$$/ { print $$2, $$3 }' build/reports/lvs_audit.txt); \
	echo "lvs-block: grep counts $$source $(GREP_MASTER) in final.v and $$layout in the layout netlist, the audit $$audit"; \
	test "$$source $$layout" = "$$audit" || { echo "lvs-block: the audit's count of $(GREP_MASTER) differs from grep"; exit 1; }
	@! grep -q 'errors reading the setup file' $(LVS)/netgen.log \
	    || { grep '^Error' $(LVS)/netgen.log; echo "lvs-block: netgen skipped part of the setup"; exit 1; }

FORCE:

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
