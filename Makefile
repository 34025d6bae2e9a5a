# edgeslice front door.
#   make        set up the venv, build every cell, regenerate the views, run the verification loop,
#               print the per-cell table (build/report.md) and draw build/png/<cell>.png
#   make test   the test suite (tests/), including the damage tests
#   make lib    characterise every cell with ngspice at tt/ss/ff: lib/lib/*.lib and reports/vs_kit.md
#   make place  OpenROAD placement check of the committed LEF (needs FLOW_HOME)
#   make block  platform edgeslice12t (from ORFS sky130hd) + es_block routed, DRC, LVS, STA, simulation;
#               summary and picture in reports/ (needs FLOW_HOME)
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
STAMP  := $(VENV)/.installed-$(shell cat requirements.txt pyproject.toml | cksum | cut -d' ' -f1)

.PHONY: all setup build views check verify datasheets place block lib test clean
all: check

setup: $(STAMP)
$(STAMP): requirements.txt pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: export PDK_ROOT=<folder holding sky130A>"; exit 2; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@rm -f $(VENV)/.installed-*; touch $@

build: setup
	$(PY) -m edgeslice build

views: setup
	$(PY) -m edgeslice views

# the whole verification loop on every cell (one cell: bin/edgeslice verify es12t_inv_x1), then the
# Liberty (make lib) and the datasheets, which read the loop's results and the Liberty
check: verify lib datasheets
verify: setup views
	$(PY) -m edgeslice verify

datasheets: setup
	$(PY) -m edgeslice datasheets

place: setup
	$(PY) -m edgeslice place

block: setup
	$(PY) -m edgeslice block

lib: setup
	$(PY) -m edgeslice.characterisation

test: setup
	$(PY) -m pytest -q

clean:
	rm -rf build

# the flip-flop bench of issue 5: es12t_tgff_x1 / latp_x1 / latn_x1 against the kit's dfxtp_1 / dlxtp_1 /
# dlxtn_1 (extracted from the kit GDS at run time) at tt and ss: reports/flipflops.md and flipflops_energy.png
.PHONY: ffbench
ffbench: setup
	$(PY) -m edgeslice.ffbench
