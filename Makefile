# ==============================================================================
# Makefile
# Build and test targets of Haavo
# ==============================================================================
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

NETLIST := build/netlist/amplifier.spice
LAYOUT  := build/layout/amplifier.gds
SOURCES := $(wildcard haavo/*.py haavo/*/*.py) design/amplifier.toml

.PHONY: all netlist layout test pytest signoff clean

all: netlist layout

netlist: $(NETLIST)

layout: $(LAYOUT)

$(NETLIST): $(SOURCES)
	$(PYTHON) -m haavo views

$(LAYOUT): $(SOURCES)
	$(PYTHON) -m haavo layout

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	@echo "open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'
	signoff run signoff/amplifier.toml

clean:
	rm -rf build
