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

.PHONY: all venv test characterise reports clean

all: venv characterise

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	touch $@

test: venv
	$(BIN)/python -m pytest -q

# Main job: the default cells (7 sequential + the combinational set) at the
# corner file's default corners.
characterise: venv
	$(OSPREY) characterise --cells default --corners default

reports: venv
	$(OSPREY) foundation-report
	$(OSPREY) compare-shipped --corners typ_1p20V_25C

clean:
	rm -rf $(BUILD)
