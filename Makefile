# =============================================================================
# Makefile  layouts, netlists and sign-off runs
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff

CASES      := $(sort $(wildcard tests/cases/primitives/*.toml))
RULE_CASES := $(sort $(wildcard tests/cases/rules/*.toml))
KIT_DECK   := tests/fixtures/rules/kit_deck.toml
CONFIGS    := signoff/primitives.toml signoff/ddcc.toml signoff/column.toml

.PHONY: all requirements grid layouts check-rings layout-rules check-layout-rules rules-compare schematics column column-hand rw-deck ddcc lef lef-update check-symbol datasheet model model-fit check-noise table1 signoff pytest test characterise crossings extraction clean

# The main job builds every layout and netlist and checks the rings; the
# sign-off runs belong to make test, since a fault's copy runs make itself.
all: requirements check-rings model lef column

# ---- Python packages that the project imports ----------------------------------
requirements: build/.requirements

build/.requirements: requirements.txt
	PIP_ROOT_USER_ACTION=ignore PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install --quiet --no-input -r requirements.txt
	@mkdir -p build && touch $@

# ---- primitive grid, its benches and sign-off list -----------------------------
grid:
	$(PYTHON) -m betony.primitives.grid

# ---- layouts and schematics ---------------------------------------------------
layouts: build/.primitives

build/.primitives: build/.requirements $(CASES) $(wildcard betony/*.py betony/primitives/*.py)
	$(PYTHON) -m betony.primitives.cases $(CASES) --gds build/gds
	@touch $@

# The column is drawn under logic rules, with tie rows and no ring.
RINGED := $(patsubst tests/cases/primitives/%.toml,build/gds/%.gds,$(CASES)) build/gds/ddcc.gds

check-rings: layouts ddcc
	$(PYTHON) -m betony.checks.ring $(RINGED)

# ---- own LU.b and wide-metal measurements ------------------------------------------
# make test fails when doc/layout_rules.md differs from the layouts just built;
# make layout-rules writes it again.
layout-rules: layouts ddcc column
	$(PYTHON) -m betony.checks.rules --report doc/layout_rules.md --kit-deck $(KIT_DECK) build/gds/*.gds

check-layout-rules: layouts ddcc column
	$(PYTHON) -m betony.checks.rules --report doc/layout_rules.md --kit-deck $(KIT_DECK) --check build/gds/*.gds

# The kit's deck on the rule cases, outside CI. The cases break rules on
# purpose, so the sign-off run ends FAIL and only its report is read.
rules-compare: requirements
	$(PYTHON) -m betony.checks.cases $(RULE_CASES) --gds build/rules/gds --config build/rules/rule_cases.toml
	-$(SIGNOFF) run build/rules/rule_cases.toml --only drc
	$(PYTHON) -m betony.checks.kit_deck build/signoff/rule_cases/report.json --cases $(RULE_CASES) -o $(KIT_DECK)

# ---- DDCC schematic from its sizing file --------------------------------------
schematics: cells/ddcc.spice

cells/ddcc.spice: build/.requirements design/ddcc.toml betony/schematic.py betony/templates/instances.j2 betony/ddcc/schematic.py betony/ddcc/ddcc.spice.j2
	$(PYTHON) -m betony.ddcc.schematic design/ddcc.toml -o $@

# ---- bitcell and column schematics and layouts from their sizing file ------------
COLUMN_CELLS := cells/bitcell.spice cells/cim_column.spice cells/cim_readout.spice
COLUMN_GDS   := build/gds/bitcell.gds build/gds/cim_column.gds

column: $(COLUMN_CELLS) $(COLUMN_GDS) build/gds/cim_readout.gds

$(COLUMN_CELLS) &: build/.requirements design/column.toml betony/schematic.py betony/templates/instances.j2 \
    betony/column/schematic.py betony/column/bitcell.spice.j2 betony/column/cim_column.spice.j2 \
    betony/column/cim_readout.spice.j2
	$(PYTHON) -m betony.column.schematic design/column.toml --bitcell cells/bitcell.spice --column cells/cim_column.spice \
	  --readout cells/cim_readout.spice

$(COLUMN_GDS) &: build/.requirements design/column.toml betony/tech.py betony/schematic.py betony/primitives/common.py \
    betony/primitives/route.py betony/column/schematic.py betony/column/layout.py
	$(PYTHON) -m betony.column.layout design/column.toml --bitcell build/gds/bitcell.gds --column build/gds/cim_column.gds

# The read-out places the DDCC's cell as drawn.
build/gds/cim_readout.gds: build/.requirements design/column.toml build/gds/ddcc.gds $(wildcard betony/*.py \
    betony/primitives/*.py) betony/column/schematic.py betony/column/layout.py betony/column/readout_layout.py
	$(PYTHON) -m betony.column.readout_layout design/column.toml --ddcc build/gds/ddcc.gds -o $@

# The write-and-read, margin and dot-product decks are written by their generators;
# make test fails when the committed decks differ from it.
rw-deck:
	$(PYTHON) -m betony.column.patterns --rw benches/column/rw.sp --margins benches/column/margins.sp
	$(PYTHON) -m betony.column.dot_bench --dot benches/column/dot.sp --dotmc benches/column/dotmc.sp

# Read-port hand figures of the column note, outside CI.
column-hand: requirements
	$(PYTHON) -m betony.column.hand design/column.toml

# ---- DDCC layout from the same sizing file --------------------------------------
ddcc: build/gds/ddcc.gds

build/gds/ddcc.gds: build/.requirements design/ddcc.toml $(wildcard betony/*.py betony/ddcc/*.py betony/ddcc/*.j2 betony/primitives/*.py)
	$(PYTHON) -m betony.ddcc.layout design/ddcc.toml -o $@

# ---- DDCC abstract ----------------------------------------------------------------
# make lef-update copies the built abstract over the committed lef/ddcc.lef,
# which the sign-off run compares with the build.
lef: build/lef/ddcc.lef

build/lef/ddcc.lef: build/gds/ddcc.gds design/pins.toml cells/ddcc.spice betony/tech.py betony/checks/layout.py betony/views/pins.py betony/views/lef.py
	$(PYTHON) -m betony.views.lef build/gds/ddcc.gds --cell ddcc --pins design/pins.toml --spice cells/ddcc.spice -o $@

lef-update: lef
	mkdir -p lef
	cp build/lef/ddcc.lef lef/ddcc.lef

# ---- xschem symbol against the subcircuit ------------------------------------------
check-symbol: schematics
	$(PYTHON) -m betony.views.symbol xschem/ddcc_tb.sch --symbol xschem/ddcc.sym --spice cells/ddcc.spice --instance xdut --folder build/symbol

# ---- datasheet ------------------------------------------------------------------
# Outside CI. The three runs are copied into tests/fixtures/datasheet, and the
# datasheet is written from that copy, so that a test renders it again. The
# schematic run's status is ignored, because the model card is fitted on the
# extracted netlist and its rows miss on the schematic; collect fails on a
# missing or garbled figure instead.
SCHEMATIC_RUN  := $(SIGNOFF) sim signoff/ddcc.toml op dc ac noise track rz cx model --schematic --out build/signoff/ddcc_schematic
CROSSING_RUN   := $(SIGNOFF) run signoff/ddcc_crossings.toml --only spec
DATASHEET_OWN  := --own doc/ddcc_datasheet.md --own doc/datasheet/ --own tests/fixtures/datasheet/

datasheet: layouts schematics ddcc model lef
	$(SIGNOFF) run signoff/ddcc.toml
	-$(SCHEMATIC_RUN)
	$(CROSSING_RUN)
	$(PYTHON) -m betony.views.datasheet collect --extracted build/signoff/ddcc --schematic build/signoff/ddcc_schematic \
	  --crossings build/signoff/ddcc_crossings --lef lef/ddcc.lef $(DATASHEET_OWN) -o tests/fixtures/datasheet \
	  --command "$(SIGNOFF) run signoff/ddcc.toml" --command "$(SCHEMATIC_RUN)" --command "$(CROSSING_RUN)"
	$(PYTHON) -m betony.views.datasheet render tests/fixtures/datasheet --plots doc/datasheet -o doc/ddcc_datasheet.md

# ---- behavioural model ----------------------------------------------------------
model: build/osdi/ddcc.osdi

build/osdi/ddcc.osdi: models/ddcc.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# The fit reads the model bench at each sign-off corner on the extracted
# netlist. Its vectors are kept as the fit's fixture, and each corner's card
# is written from that copy. The old cards may miss their rows, so the run's
# status is ignored and the fit fails on missing vectors instead.
MODEL_CORNERS := tt ss_hot ff_cold sf fs
MODEL_OUT     := build/signoff/ddcc.model_fit

model-fit: model schematics ddcc
	rm -rf $(MODEL_OUT)
	-$(SIGNOFF) sim signoff/ddcc.toml model --corner $(shell echo $(MODEL_CORNERS) | tr ' ' ,) -j 5 --out $(MODEL_OUT)
	for corner in $(MODEL_CORNERS); do \
	  mkdir -p tests/fixtures/model/$$corner && \
	  cp $(MODEL_OUT)/spec/model/$$corner/*.dat tests/fixtures/model/$$corner/ && \
	  $(PYTHON) -m betony.views.model_fit tests/fixtures/model/$$corner --corner $$corner -o models/ddcc_$$corner.inc \
	  || exit 1; \
	done

# ---- noise model and width study ---------------------------------------------------
# Equations (3) and (5) against the schematic's .noise at tt, in make test.
check-noise: schematics
	$(PYTHON) -m betony.analysis.noise_model cells/ddcc.spice --folder build/noise_model

# The Table 1 width sweeps, outside CI.
table1: schematics
	$(PYTHON) -m betony.analysis.table1 cells/ddcc.spice --folder build/table1

# ---- sign-off ------------------------------------------------------------------
signoff: layouts schematics column ddcc model lef
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---- own tests -------------------------------------------------------------------
pytest: requirements
	$(PYTHON) -m pytest -q tests

test: pytest check-rings check-layout-rules check-noise signoff

# ---- characterisation outside CI -----------------------------------------------
characterise: schematics extraction
	$(PYTHON) -m betony.ddcc.report cells/ddcc.spice --corner tt --corner ss_hot --corner ff_cold
	$(PYTHON) -m betony.ddcc.report cells/ddcc.spice --track --corner ff_cold --corner tt

crossings: layouts schematics column ddcc model
	$(SIGNOFF) run signoff/primitives_crossings.toml --only spec
	$(SIGNOFF) run signoff/ddcc_crossings.toml --only spec
	$(SIGNOFF) run signoff/column_crossings.toml --only spec

# ---- extraction cross-check, outside CI ----------------------------------------
# klayout-pex needs Python 3.12 or later, which the machine's own python3 is;
# it gets a virtual environment of its own beside the project's Python 3.11.
KPEX_PYTHON ?= /usr/bin/python3
KPEX_VENV   := build/kpex/venv
KPEX        := $(KPEX_VENV)/bin/kpex
KPEX_CELLS  := ddcc cim_column cim_readout
KPEX_RUN     = $(KPEX) extract --pdk ihp-sg13g2 --2.5D --blackbox true --report-caps true --threads 1

$(KPEX): requirements-kpex.txt
	$(KPEX_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 12))' || \
	  { echo "$(KPEX_PYTHON) is older than Python 3.12, which klayout-pex needs" >&2; exit 1; }
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(KPEX_VENV)/bin/pip install --quiet --no-input -r requirements-kpex.txt
	@touch $@

# The MIM capacitors stay devices (--blackbox), as Magic keeps them, so that
# both netlists hold wiring capacitance alone. Each cell is compared with the
# sign-off netlist of its configuration.
KPEX_CONFIG_ddcc        := ddcc
KPEX_CONFIG_cim_column  := column
KPEX_CONFIG_cim_readout := column
KPEX_INNER_ddcc         := --inner ng --inner nd

extraction: $(KPEX) layouts ddcc column
	$(SIGNOFF) run signoff/ddcc.toml --only pex
	$(SIGNOFF) run signoff/column.toml --only pex
	$(foreach cell,$(KPEX_CELLS),$(call kpex_compare,$(cell),$(KPEX_CONFIG_$(cell)),$(KPEX_INNER_$(cell))))

# one cell: klayout-pex, then the comparison that writes its fixture
define kpex_compare
rm -rf build/kpex/$(1)
$(KPEX_RUN) --gds build/gds/$(1).gds --cell $(1) --out-dir build/kpex/$(1) -o build/kpex/$(1).spice \
  > build/kpex/$(1).out 2>&1 || { tail -20 build/kpex/$(1).out; exit 1; }
$(PYTHON) -m betony.checks.extraction compare --cell $(1) $(3) \
  --signoff build/signoff/$(2)/netlists/$(1).spice --kpex build/kpex/$(1).spice \
  --run "$(SIGNOFF) run signoff/$(2).toml --only pex" --run "$(KPEX_RUN) --gds build/gds/$(1).gds --cell $(1)" \
  --version "$$($(KPEX) --version)" -o tests/fixtures/extraction/$(1).toml

endef

clean:
	rm -rf build
