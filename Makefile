# ==============================================================================
# Makefile          Build, test and sign off otter-tank
# ==============================================================================

PYTHON       ?= python3
KIT          := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_PATH := $(KIT)/libs.tech/klayout
BUILD        := build
CONFIG       := signoff/qfilter.toml

PYTHONPATH   := $(CURDIR)/src

# numpy's BLAS would otherwise start a thread per core in every test and study
OPENBLAS_NUM_THREADS := 1
OMP_NUM_THREADS      := 1

export PDK_ROOT KLAYOUT_PATH PYTHONPATH OPENBLAS_NUM_THREADS OMP_NUM_THREADS

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif

SOURCES := $(shell find src scripts -name '*.py') Makefile

# Kit files that the drawings, views and model are made from
KIT_FILES := $(KLAYOUT_PATH)/tech/sg13g2.lyp \
             $(KLAYOUT_PATH)/tech/drc/rule_decks/sg13g2_tech_default.json \
             $(KIT)/libs.tech/parasitics/itf/sg13g2_typ.itf \
             $(shell find $(KLAYOUT_PATH)/python/sg13g2_pycell_lib -name '*.py' -o -name '*.json' 2>/dev/null | sort)

.PHONY: all install gds views extract pictures rings layout-check sizing-rule amplifier-study \
        analysis characterise commit-views commit-pictures test signoff clean

all: gds views

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

install: $(BUILD)/.installed

# The package runs from src through PYTHONPATH, so only the packages it imports
# and the test runner are installed; pip leaves those already present alone
REQUIREMENTS = $(shell $(PYTHON) -c "import tomllib; project = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
    print(' '.join(repr(package) for package in project['dependencies'] + project['optional-dependencies']['test']))")

$(BUILD)/.installed: pyproject.toml
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(REQUIREMENTS)
	touch $@

# The stamp changes only when the kit's path or files do, so a new kit rebuilds all
$(BUILD)/.kit: FORCE
	@mkdir -p $(BUILD)
	@{ realpath $(KIT); cat $(KIT_FILES) | sha256sum; } > $@.new
	@cmp -s $@.new $@ || mv $@.new $@
	@rm -f $@.new

FORCE:

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

gds: $(BUILD)/.gds

# The kit's PCell library writes its modules to fixed names in the temporary
# folder, so each KLayout run gets a folder of its own to race no other run.
$(BUILD)/.gds: $(SOURCES) $(BUILD)/.kit
	scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch klayout -zz -rd root=$(CURDIR) -rd out=$(CURDIR)/$(BUILD)/gds \
	    -r scripts/build_gds.py; status=$$?; rm -rf $$scratch; exit $$status
	touch $@

views: $(BUILD)/.spice $(BUILD)/.lef $(BUILD)/.schematic

$(BUILD)/.spice: $(SOURCES) $(BUILD)/.kit
	$(PYTHON) scripts/write_views.py $(BUILD) spice
	touch $@

$(BUILD)/.lef: $(SOURCES) $(BUILD)/.kit
	$(PYTHON) scripts/write_views.py $(BUILD) lef
	touch $@

# Filter netlist from its xschem drawing, written as .subckt qfilter
SCHEMATICS := $(wildcard designs/qfilter/*.sch designs/qfilter/*.sym)
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc

$(BUILD)/.schematic: $(SCHEMATICS) Makefile $(BUILD)/.kit
	rm -rf $(BUILD)/schematic && mkdir -p $(BUILD)/schematic
	cd designs/qfilter && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1' -o $(CURDIR)/$(BUILD)/schematic -N qfilter.spice qfilter.sch
	@# xschem exits 0 on a symbol it cannot find and writes a comment in its place
	! grep -n 'IS MISSING' $(BUILD)/schematic/qfilter.spice
	@# the drawing's absolute path would make the netlist differ in every clone
	sed -i 's#^\*\* sch_path: .*/designs/qfilter/#** sch_path: designs/qfilter/#' \
	    $(BUILD)/schematic/qfilter.spice
	grep -q '^\.subckt qfilter ' $(BUILD)/schematic/qfilter.spice
	touch $@

STUDIES := designs/qfilter/studies

# The amplifier alone at each corner's Q=20 setting, on the headers that
# make signoff wrote and the landing level of the committed twotone figures;
# it rewrites the committed amplifier_*.txt
amplifier-study: install $(BUILD)/.schematic
	for corner in tt slow fast; do \
	    header=$(BUILD)/signoff/qfilter/spec/op/$$corner/header.spice; \
	    test -f $$header || { echo "no $$header, run make signoff first"; exit 1; }; \
	    tone=$$(sed -n 's/^tone_mv = //p' tests/fixtures/twotone_$$corner.txt); \
	    $(PYTHON) $(STUDIES)/amplifier.py $(BUILD)/schematic/qfilter.spice $$header $$tone \
	        $(BUILD)/studies/amplifier_$$corner || exit 1; \
	    cp $(BUILD)/studies/amplifier_$$corner/amplifier.txt $(STUDIES)/amplifier_$$corner.txt; \
	done

# Behavioural checks of the paper's relations and of relation (18) at the
# landing level, the filter at each corner predicted from its parts and the
# design table of relation (17), which rewrite the committed prediction_*.txt
# and design_table.txt
analysis: install $(BUILD)/.schematic
	$(PYTHON) -m otter_tank.analysis.behavioural $(BUILD)/analysis/behavioural
	$(PYTHON) -m otter_tank.analysis.landing $(BUILD)/analysis/landing
	for corner in tt slow fast; do \
	    $(PYTHON) -m otter_tank.analysis.predict $(STUDIES)/amplifier_$$corner.txt \
	        $(BUILD)/schematic/qfilter.spice tests/fixtures/twotone_$$corner.txt \
	        --corner $$corner --dir $(BUILD)/analysis/parts_$$corner \
	        --out $(STUDIES)/prediction_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m otter_tank.analysis.design $(STUDIES)/amplifier_tt.txt \
	    $(BUILD)/schematic/qfilter.spice --out $(STUDIES)/design_table.txt

# Netlists of the characterised cells as signoff extracts them, which the
# characterisation and the tests that rerun it both read
EXTRACTED := mirror_array cap_array resistor_pair

extract: $(BUILD)/.extracted

$(BUILD)/.extracted: $(BUILD)/.gds $(BUILD)/.spice $(CONFIG)
	signoff extract $(CONFIG) $(EXTRACTED)
	touch $@

# Each primitive's views against hand figures and the kit's mismatch models,
# with the extracted netlists; rewrites designs/primitives/*.txt
characterise: install $(BUILD)/.extracted
	$(PYTHON) -m otter_tank.characterise.mirror $(BUILD)/characterise/mirror \
	    --extracted $(BUILD)/extracted/mirror_array.spice
	$(PYTHON) -m otter_tank.characterise.capacitors $(BUILD)/characterise/capacitors \
	    --extracted $(BUILD)/extracted/cap_array.spice
	$(PYTHON) -m otter_tank.characterise.resistors $(BUILD)/characterise/resistors \
	    --extracted $(BUILD)/extracted/resistor_pair.spice

# Layout pictures of every signed-off cell for doc/primitives.rst
CELL_NAMES = $(shell PYTHONPATH=src $(PYTHON) -c \
    "from otter_tank.cells import CELLS; print(' '.join(c.name for c in CELLS))")

pictures: gds
	rm -rf $(BUILD)/pictures
	klayout -zz -rd gds=$(BUILD)/gds -rd out=$(BUILD)/pictures -rd cells="$(CELL_NAMES)" \
	    -r scripts/draw_pictures.py

commit-pictures: pictures
	rm -f doc/pictures/*.png
	mkdir -p doc/pictures
	cp $(BUILD)/pictures/*.png doc/pictures/

# Committed copies that signoff compares with the build, mirrored so none is stale
commit-views: views
	rm -f views/spice/*.spice views/lef/*.lef views/models/*.spice views/schematic/*.spice
	mkdir -p views/models views/schematic
	cp $(BUILD)/spice/*.spice views/spice/
	cp $(BUILD)/lef/*.lef views/lef/
	cp $(BUILD)/models/*.spice views/models/
	cp $(BUILD)/schematic/*.spice views/schematic/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: install $(BUILD)/.schematic $(BUILD)/.spice $(BUILD)/.extracted
	$(PYTHON) -m pytest -q

# Stands in for lvs of the bare guard ring, which has no device
rings: install gds
	$(PYTHON) -m otter_tank.checks.rings --built $(BUILD)/gds

# Spiral geometry against its model instance, and a guard ring around every device
layout-check: install gds $(BUILD)/.spice
	$(PYTHON) -m otter_tank.checks.layout --built $(BUILD)/gds $(BUILD)/spice

# Qrange bench at slow, 85 C and R_L low, the crossing of the sizing rule
sizing-rule: install $(BUILD)/.schematic $(BUILD)/.spice
	$(PYTHON) designs/qfilter/studies/sizing_rule.py $(BUILD)/schematic/qfilter.spice \
	    $(BUILD)/studies/sizing_rule

signoff: install gds views rings layout-check
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
