# ---------------------------------------------------------------------------
# Makefile   build graph of paddock-sleep
# ---------------------------------------------------------------------------

CELLS   := iso0_1 slpgen_1 th22s_1 lsh_1
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
SOURCES := $(wildcard paddock/*.py)

GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

.PHONY: all views pin-access signoff test update-views clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: signoff

# ---------------------------------------------------------------- set-up
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------- views
build/gds/%.gds: cells/$$*/$$*.py cells/$$*/$$*.spice $(SOURCES) $(STAMP)
	$(PY) -m paddock.build $* -o $@

build/lef/%.lef: build/gds/%.gds $(SOURCES) $(STAMP)
	@mkdir -p $(dir $@)
	$(PY) -m paddock.lef $* $< -o $@

views: $(GDS) $(LEF)
	$(PY) -m paddock.readback $(GDS)
	$(PY) -m paddock.pin_access $(GDS)

pin-access: $(GDS)
	$(PY) -m paddock.pin_access $(GDS)

update-views: views
	cp $(LEF) views/lef/

# ---------------------------------------------------------------- checks
signoff: views
	@status=0; signoff run signoff/paddock.toml || status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

test: $(STAMP)
	$(PY) -m pytest -q

clean:
	rm -rf build/gds build/lef build/signoff
