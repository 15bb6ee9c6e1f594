# Sprygm: sizing, netlists, layout and sign-off of qsmult (SKY130).
#   make          set up the venv in build/ and run the main job (netlists, layouts, layout checks,
#                 the gate-area report and the area allocation, device tables and their proof, plots,
#                 the gain cell's fit, the mapping solver, the target-law check, the read-out probe
#                 and margins, the follower loops' phase margins, signoff)
#   make test     the tables and their proof, the gate-area report, the target-law check, the
#                 read-out checks, the phase margins, pytest, then `signoff run signoff/qsmult.toml`, whole
# Tools used from the machine: ngspice, magic, netgen, klayout, signoff (see README).

PYTHON   ?= python3
VENV     := build/venv
PY       := $(VENV)/bin/python
STAMP    := $(VENV)/.installed
PACKAGES := numpy scipy matplotlib pytest klayout
CONFIG   := signoff/qsmult.toml

.PHONY: all venv lock size netlist layout check-layout area terms allocate tables check-tables plots fit map chain check-law check-readout check-stability signoff test pending clean

all: netlist layout check-layout area allocate tables check-tables plots fit map chain check-law check-readout check-stability signoff

$(STAMP):
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

venv: $(STAMP)

# Copy the locked specification (never the pending list, which the project narrows).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Device tables and Pelgrom coefficients, rebuilt when the code that makes them changes.
TABLES := build/tables/.built
$(TABLES): $(STAMP) sprygm/characterise.py sprygm/mismatch.py sprygm/tables.py sprygm/spice.py sprygm/kit.py
	$(PY) -m sprygm.characterise
	$(PY) -m sprygm.mismatch
	touch $@

# The gain cell's and the block's mirrors from the tables into the record's generated parts; commit them.
size: $(TABLES)
	$(PY) -m sprygm.size design/gaincell.request.toml --prefix gaincell --out design/gaincell.sizing.toml
	$(PY) -m sprygm.size design/block.request.toml --prefix block --out design/block.sizing.toml

netlist: $(STAMP)
	$(PY) -m sprygm netlist

layout: $(STAMP)
	$(PY) -m sprygm layout

# The project's own layout checks (guard rings, centroids, end dummies, density) and the device
# read-back, both on every cell that sprygm.layout.build draws.
check-layout: layout
	$(PY) -m sprygm.layout.checks --gds build/gds
	$(PY) -m sprygm.layout.readback

# The gate area of the committed cells/qsmult.spice and its drawn groups, W x L x mult by subcircuit,
# group and label, with the dummies on their own line and the totals with and without them.
area: $(STAMP)
	$(PY) -m sprygm.area

# Each unit table's mismatch term at the sigma point and the dead-band step at nine corners, from
# threshold steps on the committed block (about 4 minutes on 6 workers), written to
# design/area.terms.toml (committed); the allocation reads it with design/area.request.toml.
terms: $(TABLES)
	$(PY) -m sprygm.terms

# Gate area per unit table for the least total under the sigma and dead-band bounds, written to
# design/area.allocation.toml (committed).
allocate: $(STAMP)
	$(PY) -m sprygm.allocate

tables: $(TABLES)

# The proof reads the tables as they are and never rebuilds them (a fault's copy runs it too).
check-tables: $(STAMP)
	$(PY) -m sprygm.proof

plots: $(TABLES)
	$(PY) -m sprygm.plots

# The gain cell over its I1, Ic range at nine corners: product and bilinear fits, written to
# design/gaincell.fit.toml (committed: the mapping solver reads it).
fit: $(STAMP)
	$(PY) -m sprygm.fit

# The mapping solver: b1, I01, bc, I0c, bo, I0o, b11 and the standing leg Ik from the fit, written to
# design/mapping.sizing.toml (committed); the output mirror is sized from the tables as they are
# (never rebuilt here, since the flipped_y_sign fault runs it in a copy).
map: $(STAMP)
	$(PY) -m sprygm.mapping

# The design chain's report, docs/design-chain.md (committed): the alpha6 line and the mapping.
chain: $(STAMP)
	$(PY) -m sprygm.chain

# The target-law check at tt (design review R8); it reads the committed mapping and never solves it.
check-law: $(STAMP)
	$(PY) -m sprygm.law

# The gain cell's read-out at nine corners: the first exit of |H/H0| from -3..+3 dB at Iin = 2.5 uA and
# three Io points, the read-out mirror's own peak, and every saturation margin over the grid.
check-readout: $(STAMP)
	$(PY) -m sprygm.probe
	$(PY) -m sprygm.margins

# The squarers' five follower loops broken at their followers: the phase margin at every crossing
# of 0 dB, at nine corners and the DC grid's corners, at least 45 degrees.
check-stability: $(STAMP)
	$(PY) -m sprygm.stability

# signoff and test read the committed cells/*.spice: `make netlist` rewrites them, so CI must not,
# or the test that holds the committed netlists to the generator could never fail.
signoff: layout
	signoff run -v $(CONFIG)

pending:
	@echo "== signoff/pending: what is unmet or not built yet"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: layout check-layout area tables check-tables check-law check-readout check-stability
	$(PY) -m pytest -q tests
	signoff run -v $(CONFIG)

clean:
	rm -rf build
