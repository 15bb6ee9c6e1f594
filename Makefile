# Sprygm: sizing, netlists, layout and sign-off of qsmult (SKY130).
#   make          set up the venv in build/ and run the main job (netlists, layouts, layout checks, signoff)
#   make test     pytest, then `signoff run signoff/qsmult.toml`, whole
# Tools used from the machine: ngspice, magic, netgen, klayout, signoff (see README).

PYTHON   ?= python3
VENV     := build/venv
PY       := $(VENV)/bin/python
STAMP    := $(VENV)/.installed
PACKAGES := numpy scipy matplotlib pytest klayout
CONFIG   := signoff/qsmult.toml

.PHONY: all venv lock netlist layout check-layout signoff test pending clean

all: netlist layout check-layout signoff

$(STAMP):
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

venv: $(STAMP)

# Copy the locked specification (never the pending list, which the project narrows).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

netlist: $(STAMP)
	$(PY) -m sprygm netlist

layout: $(STAMP)
	$(PY) -m sprygm layout

# The project's own layout checks (guard rings, centroids, end dummies) and the device read-back.
check-layout: layout
	$(PY) -m sprygm.layout.checks build/gds/qsq_pair.gds build/gds/pmirror.gds
	$(PY) -m sprygm.layout.readback

# signoff and test read the committed cells/*.spice: `make netlist` rewrites them, so CI must not,
# or the test that holds the committed netlists to the generator could never fail.
signoff: layout
	signoff run -v $(CONFIG)

pending:
	@echo "== signoff/pending: what is unmet or not built yet"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: layout check-layout
	$(PY) -m pytest -q tests
	signoff run -v $(CONFIG)

clean:
	rm -rf build
