# ==============================================================================
# Makefile          Build, test and sign off otter-tank
# ==============================================================================

PDK_ROOT     ?= /opt/pdk
PYTHON       ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BUILD        := build
CONFIG       := signoff/qfilter.toml

export PDK_ROOT KLAYOUT_PATH

SOURCES := $(shell find src scripts -name '*.py')

.PHONY: all install gds views rings commit-views test signoff clean

all: gds views

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

install: $(BUILD)/.installed

$(BUILD)/.installed: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

gds: $(BUILD)/.gds

$(BUILD)/.gds: $(SOURCES)
	klayout -zz -rd root=$(CURDIR) -rd out=$(CURDIR)/$(BUILD)/gds -r scripts/build_gds.py
	touch $@

views: $(BUILD)/.views

$(BUILD)/.views: $(SOURCES)
	$(PYTHON) scripts/write_views.py $(BUILD)
	touch $@

# Committed copies that signoff compares with the build
commit-views: views
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

# Stands in for lvs of the bare guard ring, which has no device
rings: install gds
	$(PYTHON) -m otter_tank.checks.rings $(BUILD)/gds/guard_ring.gds guard_ring SUB NW
	$(PYTHON) -m otter_tank.checks.rings $(BUILD)/gds/hbt_pair.gds hbt_pair SUB

signoff: install gds views rings
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
