# ==============================================================================
# Makefile          Build, test and sign off otter-tank
# ==============================================================================

PYTHON       ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BUILD        := build
CONFIG       := signoff/qfilter.toml

PYTHONPATH   := $(CURDIR)/src

export PDK_ROOT KLAYOUT_PATH PYTHONPATH

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif

SOURCES := $(shell find src scripts -name '*.py')

.PHONY: all install gds views rings commit-views test signoff clean

all: gds views

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

install: $(BUILD)/.installed

# The package runs from src through PYTHONPATH, so only the test runner is installed
$(BUILD)/.installed: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check "pytest>=8"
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
	$(PYTHON) -m otter_tank.checks.rings --built $(BUILD)/gds

signoff: install gds views rings
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
