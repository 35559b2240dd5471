# osprey-latch: set-up, main job, tests, and the split-and-merge Liberty build.
#
#   make all    installs into .venv and runs the main job (default cells x default corners)
#   make test   installs into .venv and runs the tests
#
PYTHON  ?= python3.11
VENV    ?= .venv
BIN     := $(VENV)/bin
OSPREY  := $(BIN)/osprey-latch
BUILD   ?= build
export OSPREY_BUILD := $(abspath $(BUILD))

# The project's kit.  The calling shell may name another kit for other
# tools: the Makefile states its own.  `make <target> PDK=<other>` overrides
# this line and is then refused here, before anything is installed or built;
# so is a PDK_ROOT without ihp-sg13g2 (osprey_latch/kit.py refuses the same).
PDK := ihp-sg13g2
export PDK
ifneq ($(PDK),ihp-sg13g2)
$(error PDK=$(PDK): this project characterises the ihp-sg13g2 kit only (set PDK=ihp-sg13g2 or unset it))
endif
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder holding ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/.),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 folder ($(PDK_ROOT)/ihp-sg13g2 does not exist))
endif

.PHONY: all venv test characterise reports clean lib libs lib-check lib-sample release

all: venv libs

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

# The gate's sample (osprey_latch/gate.py) is built first with its progress
# shown; pytest's session fixture then only reads the run cache.
test: venv
	$(OSPREY) gate-build
	$(BIN)/python -m pytest -q

# Main job (`make all`): the default cells (7 sequential + the combinational
# set) at the corner file's default corners, characterised and written as one
# Liberty per corner (`make libs`, below).  `make characterise` measures only.
characterise: venv
	$(OSPREY) characterise --cells default --corners default

reports: venv
	$(OSPREY) foundation-report
	$(OSPREY) compare-shipped --corners typ_1p20V_25C

clean:
	rm -rf $(BUILD)

# A release is tagged only when the list of figures not yet met (UNMET.toml)
# is empty, the reports' figures agree with it and every item of the
# specification has its proof (CATALOGUE.toml): `make release` prints the
# list and says which check refused (osprey_latch/release.py).
VERSION ?= $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
TAG     ?= git tag
release:
	$(PYTHON) -m osprey_latch.release
	$(TAG) v$(VERSION)

# --- Liberty -----------------------------------------------------------------
#   make lib CORNER=tt_0p90V_25C   fragments build/lib/<corner>/<cell>.lib, merged
#                                  into build/lib/osprey_latch_<corner>.lib
#   make libs                      `make lib` for every corner in LIB_CORNERS
#   make lib-check                 OpenSTA / Yosys / round-trip checks -> reports/liberty.md
#   make lib-sample                the committed one-cell sample in samples/
# A fragment depends on its results JSON and on the writer (code + templates);
# a results JSON on its cell description, and is made by `characterise` for
# that one cell (ngspice runs are cached, so unchanged decks are not re-run).
# OSPREY may name another runner, e.g.
#   make lib OSPREY="env PYTHONPATH=$$PWD <another venv>/bin/python -m osprey_latch.cli" OSPREY_DEP=
CORNER      ?= tt_0p90V_25C
LIB_CORNERS ?= $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('osprey_latch/corners.toml', 'rb'))['default']))")
CELLS_DIR   ?= osprey_latch/cells
LIB_CELLS   ?= $(sort $(basename $(notdir $(wildcard $(CELLS_DIR)/*.toml))))
OSPREY_DEP  ?= $(VENV)/.installed
comma := ,
WHAT        ?= delay$(comma)capacitance$(if $(wildcard osprey_latch/measure/constraint.py),$(comma)constraints)
LIB_SRC     := $(wildcard osprey_latch/liberty/*.py osprey_latch/liberty/templates/*.j2) \
               osprey_latch/header.py osprey_latch/cells.py osprey_latch/commands/liberty.py
RESULTS_DIR := $(BUILD)/results/$(CORNER)
FRAG_DIR    := $(BUILD)/lib/$(CORNER)
FRAGMENTS   := $(foreach c,$(LIB_CELLS),$(FRAG_DIR)/$(c).lib)
LIBRARY     := $(BUILD)/lib/osprey_latch_$(CORNER).lib

lib: $(LIBRARY)

# Results and fragments are kept (never removed as intermediates).
.PRECIOUS: $(RESULTS_DIR)/%.json $(FRAG_DIR)/%.lib

$(LIBRARY): $(FRAGMENTS) | $(OSPREY_DEP)
	$(OSPREY) liberty merge --out $@ $(FRAGMENTS)

$(FRAG_DIR)/%.lib: $(RESULTS_DIR)/%.json $(LIB_SRC) | $(OSPREY_DEP)
	$(OSPREY) liberty fragment --cell $* --corner $(CORNER) --results $< --out $@

# A results file is remade when its description or the measuring code changes;
# decks whose text did not change are cache hits, so only what changed re-runs.
MEASURE_SRC := $(wildcard osprey_latch/measure/*.py osprey_latch/decks/*.sp.j2 osprey_latch/decks/*.py) \
               osprey_latch/characterise.py osprey_latch/spice.py osprey_latch/steps.py osprey_latch/corners.toml \
               osprey_latch/header.py

$(RESULTS_DIR)/%.json: $(CELLS_DIR)/%.toml $(MEASURE_SRC) | $(OSPREY_DEP)
	$(OSPREY) characterise --cells $* --corners $(CORNER) --what $(WHAT)

# Cells and corners run side by side: a cell's root searches end in rounds of
# a few decks each, so one cell at a time leaves most workers idle (measured:
# 14 of 51 cell x corner results in 45 min on 8 cores, one at a time).
# LIB_JOBS cell builds at once, each with its own pool of OSPREY_JOBS workers
# (default: every core; idle pools cost nothing).
LIB_JOBS ?= 4
libs:
	$(MAKE) -j$(LIB_JOBS) $(addprefix lib-,$(LIB_CORNERS))

lib-%:
	$(MAKE) lib CORNER=$*

lib-check: libs
	$(OSPREY) liberty check --corners $(subst $(eval) ,$(comma),$(strip $(LIB_CORNERS)))

SAMPLE_CORNER ?= tt_0p90V_25C
SAMPLE_CELL   ?= sg13g2_dlhq_1
lib-sample:
	$(MAKE) lib CORNER=$(SAMPLE_CORNER)
	cp $(BUILD)/lib/$(SAMPLE_CORNER)/$(SAMPLE_CELL).lib samples/$(SAMPLE_CORNER)_$(SAMPLE_CELL).lib
