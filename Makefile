# ----------------------------------------------------------------------------
# Makefile  postcorner steps, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
JOBS    ?= $(shell nproc)
STEP     = $(PYTHON) -m postcorner

.PHONY: all install sweep extract cards devices characterise liberty publish signoff test clean

all: signoff

# ---- Set-up -----------------------------------------------------------------

install: build/.installed

# Only the dependencies are installed. The steps run as python3 -m postcorner
# from the project's root, so a copy of the tree (as in sign-off's faults)
# runs its own sources.
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "numpy>=1.26" "pandas>=2.0" \
	    "scipy>=1.11" "matplotlib>=3.7" "pytest>=8"
	mkdir -p build && touch $@

# ---- Steps ------------------------------------------------------------------

sweep: install
	$(STEP) sweep --corner $(CORNER) -j $(JOBS)

extract: sweep
	$(STEP) extract --corner $(CORNER) -j $(JOBS)

cards: install
	$(STEP) cards --corner $(CORNER)

devices: sweep cards
	$(STEP) devices --corner $(CORNER) -j $(JOBS)

characterise: cards
	$(STEP) characterise --corner $(CORNER) -j $(JOBS)

liberty: characterise
	$(STEP) liberty --corner $(CORNER)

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
	    $(PYTHON) -m pytest -q -m miss -p no:cacheprovider || true; \
	    echo "==== test suite"; fi
	$(PYTHON) -m pytest -q -m "not miss"

clean:
	rm -rf build
