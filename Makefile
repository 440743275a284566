# =============================================================================
# Makefile  layouts, netlists and sign-off runs
# =============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff

CASES   := $(sort $(wildcard tests/cases/primitives/*.toml))
CONFIGS := signoff/primitives.toml

.PHONY: all layouts signoff pytest test clean

all: signoff

# ---- layouts and schematics ---------------------------------------------------
layouts: build/.primitives

build/.primitives: $(CASES) $(wildcard betony/*.py betony/primitives/*.py)
	$(PYTHON) -m betony.primitives.cases $(CASES) --gds build/gds --spice build/cells
	@touch $@

# ---- sign-off ------------------------------------------------------------------
signoff: layouts
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ---- own tests -------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
