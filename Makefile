# ============================================================================
# Makefile    builds and tests the cps_5g8_n67 phase shifter
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
VENV_BASE  ?= /usr/bin/python3
MAGIC      ?= magic
MAGICRC     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCK       = cps_5g8_n67

export PDK_ROOT PYTHON_EXE

# Every tool run is stopped past its time-out, far above its normal time,
# so a hang fails the build instead of stalling it.
TIMEOUT     = timeout --kill-after=10

FN         = 5.8e9
PHASE      = -67
PARASITICS = cells/$(BLOCK).parasitics

SIZE      = build/size/$(BLOCK).json
SCHEMATIC = cells/$(BLOCK).spice
MODEL     = models/$(BLOCK).va
OSDI      = build/osdi/$(BLOCK).osdi
SPIRALS   = build/gds/$(BLOCK)_lp.gds build/gds/$(BLOCK)_ln.gds
LAYOUT    = build/gds/$(BLOCK).gds
EXTVIEW   = build/gds/$(BLOCK)_ext.gds
PEX       = build/pex/$(BLOCK).spice
LEF       = build/lef/$(BLOCK).lef
CHECKS    = build/checks/spiral.json build/checks/shield.txt

LIB_TCL   = $(wildcard lib/*.tcl)
LEAF_TCL  = $(wildcard layout/leaf/*.tcl)
PEX_TCL   = $(wildcard lib/extract/*.tcl)

.PHONY: all schematic views resize layout lef pex checks venv test datasheet clean
.DELETE_ON_ERROR:

# everything that `signoff run signoff/rx_5g8.toml` reads
all: build/size/$(BLOCK).spice $(OSDI) $(LAYOUT) $(EXTVIEW) $(LEF) $(PEX)

# ---------------------------------------------------------------- sizing

# The committed schematic, model and LEF are compared with the built ones
# by sign-off ([[rebuilt]]); `make schematic` renews the committed copies.
# The sizing takes the committed parasitics, and predicts them where there
# are none.
build/size/$(BLOCK).mk build/size/$(BLOCK).spice build/size/$(BLOCK).va $(SIZE) &: bin/ferngd $(LIB_TCL) signoff/rx_5g8.limits.toml $(wildcard $(PARASITICS))
	mkdir -p build/size
	$(TIMEOUT) 300 tclsh bin/ferngd build --fn $(FN) --phase $(PHASE) --name $(BLOCK) \
	    --parasitics $(if $(wildcard $(PARASITICS)),$(PARASITICS),predict) \
	    --schematic build/size/$(BLOCK).spice --veriloga build/size/$(BLOCK).va > build/size/$(BLOCK).log

# sizes, draws and extracts until the parasitics extract back to the
# committed file, then renews the committed schematic
resize:
	$(TIMEOUT) 3600 tclsh scripts/resize.tcl --block $(BLOCK)

schematic: build/size/$(BLOCK).spice build/size/$(BLOCK).va views
	cp build/size/$(BLOCK).spice $(SCHEMATIC)
	cp build/size/$(BLOCK).va $(MODEL)

# the model bench loads the model built here, not the committed copy
$(OSDI): build/size/$(BLOCK).va
	mkdir -p build/osdi
	$(TIMEOUT) 120 openvaf $< -o $@

views: $(LEF)
	mkdir -p lef
	cp $(LEF) lef/$(BLOCK).lef

-include build/size/$(BLOCK).mk

# ---------------------------------------------------------------- layout

build/gds/$(BLOCK)_lp.gds: layout/spiral.py build/size/$(BLOCK).mk
	mkdir -p build/gds
	$(TIMEOUT) 300 $(PYTHON_EXE) layout/spiral.py --name $(BLOCK)_lp $(LP_ARGS) --out $@

build/gds/$(BLOCK)_ln.gds: layout/spiral.py build/size/$(BLOCK).mk
	mkdir -p build/gds
	$(TIMEOUT) 300 $(PYTHON_EXE) layout/spiral.py --name $(BLOCK)_ln $(LN_ARGS) --ground-lb --out $@

$(LAYOUT) $(EXTVIEW) &: layout/tile.tcl layout/gds_stamp.tcl lib/floorplan.tcl $(LEAF_TCL) $(SPIRALS) $(SIZE)
	mkdir -p build/gds build/mag
	$(TIMEOUT) 600 $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl < /dev/null

layout: $(LAYOUT) $(EXTVIEW)

# ---------------------------------------------------------------- abstract

$(LEF): scripts/lef.py checks/gds_input.py $(LAYOUT)
	mkdir -p build/lef
	$(TIMEOUT) 300 $(PYTHON_EXE) scripts/lef.py $(LAYOUT) --top $(BLOCK) \
	    --signal RF_IN RF_OUT --ground GND --out $@

lef: $(LEF)

# ---------------------------------------------------------------- checks and extraction

build/checks/spiral.json: checks/spiral.py $(LAYOUT)
	mkdir -p build/checks
	$(TIMEOUT) 300 $(PYTHON_EXE) checks/spiral.py $(LAYOUT) --top $(BLOCK) --json $@

build/checks/shield.txt: checks/shield.py $(LAYOUT)
	mkdir -p build/checks
	$(TIMEOUT) 300 $(PYTHON_EXE) checks/shield.py $(LAYOUT) --top $(BLOCK) > $@.part; \
	    status=$$?; cat $@.part; exit $$status
	mv $@.part $@

checks: $(CHECKS)

$(PEX): scripts/extract.tcl $(PEX_TCL) $(LIB_TCL) $(EXTVIEW) build/checks/spiral.json
	mkdir -p build/pex
	$(TIMEOUT) 900 tclsh scripts/extract.tcl --block $(BLOCK)

pex: $(PEX)

# ---------------------------------------------------------------- test

# The stamp is written last, so an install that stops half way is redone.
build/venv/installed: tests/requirements.txt
	rm -rf build/venv
	$(TIMEOUT) 300 $(VENV_BASE) -m venv build/venv
	$(TIMEOUT) 900 build/venv/bin/python -m pip install --disable-pip-version-check -r tests/requirements.txt
	touch $@

venv: build/venv/installed

test: all venv
	tclsh tests/all.tcl --block

# ---------------------------------------------------------------- datasheet

# Draws the datasheet's band figures from the sp runs that the last
# `signoff run signoff/rx_5g8.toml` left, so it runs after sign-off and is
# not part of all. Each image names the commit checked out when it is drawn.
SIGNOFF_SP = build/signoff/rx_5g8/spec/sp
DRAWN_BY   = signoff run signoff/rx_5g8.toml on commit $(shell git describe --always --dirty --abbrev=7)

datasheet: venv
	$(TIMEOUT) 300 build/venv/bin/python scripts/datasheet_plots.py --runs $(SIGNOFF_SP) \
	    --limits signoff/rx_5g8.limits.toml --out doc/figures --run "$(DRAWN_BY)"

clean:
	rm -rf build
