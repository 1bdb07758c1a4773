# ----------------------------------------------------------------------------
# Makefile  postcorner steps, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON      ?= python3
CORNER      ?= tt
JOBS        ?= $(shell nproc)
VENV         = build/venv
INTERPRETER  = $(VENV)/bin/python
STEP         = $(INTERPRETER) -m postcorner

.PHONY: all install sweep extract cards fo4 devices characterise liberty validate capacitance publish signoff test clean

all: signoff

# ---- Set-up -----------------------------------------------------------------

install: $(VENV)/.installed

# A distribution's own python3 refuses pip (PEP 668), so the dependencies go
# into build/venv, which is made afresh whenever requirements.txt changes. The
# project itself is not installed, so a copy of the tree (as in sign-off's
# faults) runs its own sources.
$(VENV)/.installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(INTERPRETER) -m pip install --quiet --disable-pip-version-check \
	    --only-binary=:all: --requirement requirements.txt
	touch $@

# ---- Steps ------------------------------------------------------------------

sweep: install
	$(STEP) sweep --corner $(CORNER) -j $(JOBS)

extract: sweep
	$(STEP) extract --corner $(CORNER) -j $(JOBS)

cards: install
	$(STEP) cards --corner $(CORNER)

# The device report carries the fo4 crossover of inv_2, so fo4 runs first.
fo4: cards
	$(STEP) fo4 --corner $(CORNER) -j $(JOBS)

devices: sweep cards fo4
	$(STEP) devices --corner $(CORNER) -j $(JOBS)

characterise: cards
	$(STEP) characterise --corner $(CORNER) -j $(JOBS)

liberty: characterise
	$(STEP) liberty --corner $(CORNER)

# The whole validation set, outside CI. Its report (build/reports/validation.md)
# is published with the next 'make publish' while it is newer than the cards.
validate: liberty
	$(STEP) validate --corner $(CORNER) -j $(JOBS) --whole

capacitance: cards
	$(STEP) capacitance --corner $(CORNER) -j $(JOBS)

# Only this target writes the committed views (cards/, lib/, reports/). It is
# run by hand after an extraction or characterisation run, never by CI.
publish: devices liberty
	$(STEP) publish --corner $(CORNER)

# ---- Sign-off and tests -------------------------------------------------------

signoff: devices liberty
	signoff run signoff/postcorner.toml

# Listed misses run first and are printed without failing; the suite runs last.
test: install sweep cards
	@if grep -q -r "pytest.mark.miss" tests/test_*.py; then \
	    echo "==== listed misses: each stands in signoff/pending, and a miss here does not fail the run"; \
	    $(INTERPRETER) -m pytest -q -m miss -p no:cacheprovider || true; \
	    echo "==== test suite"; fi
	$(INTERPRETER) -m pytest -q -m "not miss"

clean:
	rm -rf build
