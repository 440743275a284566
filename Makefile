# =============================================================================
# Makefile  layouts, netlists and sign-off runs
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff

CASES   := $(sort $(wildcard tests/cases/primitives/*.toml))
CONFIGS := signoff/primitives.toml signoff/ddcc.toml

.PHONY: all grid layouts check-rings schematics signoff pytest test characterise crossings clean

all: check-rings signoff

# ---- primitive grid, its benches and sign-off list -----------------------------
grid:
	$(PYTHON) -m betony.primitives.grid

# ---- layouts and schematics ---------------------------------------------------
layouts: build/.primitives

build/.primitives: $(CASES) $(wildcard betony/*.py betony/primitives/*.py)
	$(PYTHON) -m betony.primitives.cases $(CASES) --gds build/gds
	@touch $@

check-rings: layouts
	$(PYTHON) -m betony.checks.ring build/gds/*.gds

# ---- DDCC schematic from its sizing file --------------------------------------
schematics: cells/ddcc.spice

cells/ddcc.spice: design/ddcc.toml betony/ddcc/schematic.py betony/ddcc/ddcc.spice.j2
	$(PYTHON) -m betony.ddcc.schematic design/ddcc.toml -o $@

# ---- sign-off ------------------------------------------------------------------
signoff: layouts schematics
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---- own tests -------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

test: pytest check-rings signoff

# ---- characterisation outside CI -----------------------------------------------
characterise: schematics
	$(PYTHON) -m betony.ddcc.report cells/ddcc.spice --corner tt --corner ss_hot --corner ff_cold
	$(PYTHON) -m betony.ddcc.report cells/ddcc.spice --track --corner ff_cold --corner tt

crossings: layouts schematics
	$(SIGNOFF) run signoff/primitives_crossings.toml --only spec
	$(SIGNOFF) run signoff/ddcc_crossings.toml --only spec

clean:
	rm -rf build
