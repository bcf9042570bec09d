# KERF: the designer's entry points. Two commands do all the set-up on a fresh machine:
#   make main   - hand analysis, the frozen specification table, and the blocks' tables
#   make test   - the test suite (what CI runs through .ci/run)
SHELL := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
KERF   := $(PY) -m kerf
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
# BLOCK=<name> limits a target to one block; without it, check targets run every figure and layout
# targets every laid-out block
BLOCK ?=
LAYOUT_BLOCKS := attenuator driver mixer chain
BLK = $(if $(BLOCK),--block $(BLOCK))
EACH = for b in $(or $(BLOCK),$(LAYOUT_BLOCKS)); do

.PHONY: main test unmet setup check-pdk hand spec netlist sim corners mc check short layout png drc lvs datasheet pex pex-rc clean

main: setup hand spec   ## the whole table (attenuator, driver, chain over corners, supply and mismatch); after make pex also on the extracted views (tt/ss/ff, each on its paired RC extraction, kerf/corners.py; Monte Carlo on tt's); then the datasheet and the list of what is not met
	$(KERF) check; s=$$?; \
	if ls build/pex/*/*/*.pex.spice >/dev/null 2>&1; then $(KERF) check --view pex --corners tt,ss,ff || s=1; \
	else echo "make main: no extracted views (make pex): the datasheet's post-layout columns stay 'not run'"; fi; \
	$(PY) -m kerf.views && $(PY) -m kerf.datasheet --copy docs/datasheet.md || s=2; \
	f=$$(ls build/results_chain.json build/results_chain_pex.json 2>/dev/null); \
	$(PY) -m kerf.unmet $${f:+--keep $$f} || s=2; exit $$s

# the tests, two files at a time (a layout, DRC or LVS test then runs beside a simulating one: CI fits in an hour
# on 2 cores; runs, netlists, layouts and extractions are locked per folder); the CI short form's results land
# in build/results_*.json for the list of what is not met
test: setup
	$(PY) -m pytest -q -n 2 --dist loadfile --durations=25

unmet: setup           ## the one list of what is not met: figures per corner, statistic and view, and every item of the brief not built (design/brief.yaml)
	@$(PY) -m kerf.unmet

setup: check-pdk $(VENV)/.installed

# one line on stdout per problem, exit 2: the kit under PDK_ROOT, the tools on PATH, and PYTHON_EXE (the Python
# that runs the kit's KLayout DRC/LVS scripts: it must import klayout and docopt)
check-pdk:
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit" || \
	  { echo "make: error: PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit ($(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit missing)"; exit 2; }
	@for t in ngspice xschem magic klayout openvaf; do command -v $$t >/dev/null || { echo "make: error: $$t is not on PATH"; exit 2; }; done
	@test -x "$(PYTHON_EXE)" || { echo "make: error: PYTHON_EXE=$(PYTHON_EXE) (the kit's Python with klayout) is not set or not executable"; exit 2; }
	@for m in klayout.db docopt; do "$(PYTHON_EXE)" -c "import $$m" >/dev/null 2>&1 || \
	  { echo "make: error: PYTHON_EXE=$(PYTHON_EXE) cannot import $$m (the kit's Python needs it: $(PDK_ROOT)/ihp-sg13g2/requirements.txt)"; exit 2; }; done

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

hand: setup            ## hand analysis: writes hand/README.md and hand/plots/*.png
	$(PY) -m hand.report

spec: setup            ## print the frozen specification table
	$(KERF) spec

netlist: setup         ## netlist every bench with xschem
	$(KERF) netlist

sim: setup             ## typical corner only
	$(KERF) check $(BLK) --corners tt --no-mc

corners: setup         ## tt, ss, ff and the supply sweep
	$(KERF) check $(BLK) --no-mc

mc: setup              ## fixed-seed mismatch Monte Carlo
	$(KERF) check $(BLK) --mc-only

short: setup           ## the CI short form of every built bench
	$(KERF) check $(BLK) --short

PNG_BLOCK = $(or $(BLOCK),chain)
png: setup             ## KLayout picture of a block's layout (default the chain): build/layout/<b>/<b>.png (chain: also the small docs/chain_layout.png)
	$(PY) -m kerf.layout --block $(PNG_BLOCK) --png build/layout/$(PNG_BLOCK)/$(PNG_BLOCK).png:1600x1800 \
	  $(if $(filter chain,$(PNG_BLOCK)),--png docs/chain_layout.png:700x800)

layout: setup          ## Magic: build/layout/<b>/<b>.gds from design/<b>/layout/<b>.tcl; area; guard rings (every block, or BLOCK=)
	$(EACH) $(PY) -m kerf.layout --block $$b || exit 1; done

drc: setup             ## the kit's KLayout DRC, full deck minus density (antenna on); exit 1 on any marker (every block, or BLOCK=)
	s=0; $(EACH) $(PY) -m kerf.drc --block $$b || s=1; done; exit $$s

lvs: setup             ## the kit's KLayout LVS against the xschem LVS netlist; exit 1 on any mismatch (every block, or BLOCK=)
	s=0; $(EACH) $(PY) -m kerf.lvs --block $$b || s=1; done; exit $$s

datasheet: setup      ## LEF views (build/views/) and the datasheet from build/results_*.json: build/datasheet/ (md, html, plots); docs/datasheet.md (text only)
	$(PY) -m kerf.views
	$(PY) -m kerf.datasheet --copy docs/datasheet.md

pex: setup            ## Magic RC extraction in each style the corners are paired with (tt nominal, ss hrhc, ff lrlc: kerf/corners.py): build/pex/<b>/<style>/<b>.pex.spice; pre- vs post-layout figures at tt (build/pex_<b>.md) (every block, or BLOCK=)
	s=0; $(EACH) $(PY) -m kerf.pex --block $$b --compare || s=1; done; exit $$s

pex-rc: setup         ## what the RC corner does: net R and C per style, the chain's gain on paired vs nominal extraction (build/pex_rc_corners.md, docs/pex_rc_corners.md)
	$(PY) -m kerf.pexreport --rc-corners --copy docs/pex_rc_corners.md

clean:
	rm -rf runs build
