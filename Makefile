# ==============================================================================
# Makefile
# Build and test targets of Haavo
# ==============================================================================
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

TABLES  := build/tables/built.stamp
BIPOLAR := build/tables/npn13G2.stamp
SIZED   := build/design/amplifier.json
NETLIST := build/netlist/amplifier.spice
LAYOUT  := build/layout/amplifier.gds
LEF     := build/lef/amplifier.lef
EXTRACT := build/extracted/amplifier.spice
OSDI    := build/veriloga/amplifier.osdi
SOURCES := $(wildcard haavo/*.py haavo/*/*.py) design/amplifier.toml

.PHONY: all tables bipolar size netlist layout lef extracted veriloga test pytest checks signoff clean

all: tables bipolar size netlist layout lef extracted veriloga

tables: $(TABLES)

bipolar: $(BIPOLAR)

size: $(SIZED)

netlist: $(NETLIST)

layout: $(LAYOUT)

lef: $(LEF)

extracted: $(EXTRACT)

veriloga: $(OSDI)

# The corners run side by side, one ngspice process each
$(TABLES): haavo/tables.py haavo/measure.py design/amplifier.toml
	$(PYTHON) -m haavo tables
	touch $@

# npn13G2 tables of the PTAT front end, one ngspice process for each HBT corner
$(BIPOLAR): haavo/bipolar.py haavo/tables.py haavo/measure.py
	$(PYTHON) -m haavo tables --bipolar
	touch $@

# The model trims each process corner and checks it over the levels
$(SIZED): $(TABLES) $(SOURCES) signoff/amplifier.limits.toml
	$(PYTHON) -m haavo size

# The views are the netlist, its LVS copy, the layout and the LEF read from it
$(NETLIST) $(LEF) &: $(SIZED) $(SOURCES)
	$(PYTHON) -m haavo views

$(LAYOUT): $(SIZED) $(SOURCES)
	$(PYTHON) -m haavo layout

# Magic's netlist of the layout with its parasitics, whose wiring
# capacitance the Verilog-A model takes
$(EXTRACT): $(LAYOUT) $(NETLIST)
	signoff extract signoff/amplifier.toml

# The committed model, compiled; tests/test_veriloga.py checks that it is current
$(OSDI): veriloga/amplifier.va
	$(PYTHON) -m haavo.views.veriloga --compile

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest checks signoff

pytest: all
	$(PYTHON) -m pytest -q -rx

# The kit's KLayout LVS and the own rule deck, beside the sign-off
checks: all
	$(PYTHON) -m haavo.checks.klayout_lvs
	$(PYTHON) -m haavo.checks.rules

signoff: all
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	signoff run signoff/amplifier.toml
	$(PYTHON) -m haavo stretch

clean:
	rm -rf build
