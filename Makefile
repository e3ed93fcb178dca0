# ======================================================================
# Makefile   Build, views and sign-off of chelvo_sc
# ======================================================================

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all gds lef verilog views signoff test unit clean

all: signoff

# ----------------------------------------------------------------------
# Built views, all under build/
# ----------------------------------------------------------------------

gds:
	$(PYTHON) -m chelvo build --out build/gds

lef: gds
	$(PYTHON) -m chelvo.views.lef --gds build/gds --out build/lef

verilog:
	$(PYTHON) -m chelvo.views.verilog --out build/verilog

# ----------------------------------------------------------------------
# Committed views, refreshed from build/ when a change needs them
# ----------------------------------------------------------------------

views: lef verilog
	mkdir -p lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: lef verilog
	$(SIGNOFF) run signoff/chelvo.toml

unit:
	$(PYTHON) -m pytest -q tests

test: unit
	$(MAKE) all

clean:
	rm -rf build
