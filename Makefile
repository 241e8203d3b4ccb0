# duibias: size, render, draw and sign off the bias generator
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/duibias.toml

.PHONY: plots all size render layout tables rebuild checks signoff test pytest crossings vco-crossings prelayout spiral-q states drift nqs varactor-bus clean

all: size render layout tables rebuild signoff

size:
	$(PYTHON) -m duibias.sizing specs/bias.toml
	$(PYTHON) -m duibias.sizing specs/vco.toml

render:
	$(PYTHON) -m duibias.render

layout:
	$(PYTHON) -m duibias.layout.bias --out build/gds/bias.gds
	$(PYTHON) -m duibias.checks build/gds/bias.gds --cell bias
	$(PYTHON) -m duibias.layout.picture build/gds/bias.gds build/gds/bias.png
	$(PYTHON) -m duibias.layout.primitives --out build/gds/primitives.gds
	$(PYTHON) -m duibias.checks build/gds/primitives.gds --cell primitives

tables:
	$(PYTHON) -m duibias.gmid build --out build/tables --jobs 2
	$(PYTHON) -m duibias.varactor build --out build/tables --jobs 2

# fresh copies of the committed sizing records, netlists and benches, for signoff's rebuilt check; the VCO
# record is derived again at its committed k and varactor, while make size searches for k
rebuild:
	$(PYTHON) -m duibias.sizing specs/bias.toml --output build/rebuilt/bias.json --work build/rebuilt/sizing
	$(PYTHON) -m duibias.sizing specs/vco.toml --confirm netlists/vco.json --output build/rebuilt/vco.json --work build/rebuilt/sizing
	$(PYTHON) -m duibias.render --netlists build/rebuilt/netlists --benches build/rebuilt/benches

signoff:
	$(SIGNOFF) run $(CONFIG)

# one worker a core; tests that share an expensive fixture are marked to run on one worker
JOBS ?= $(shell nproc)
pytest:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadgroup tests

# each step of the test run under GNU time, its wall and CPU (children included) appended to build/steps.txt
STEPS = build/steps.txt
step = @mkdir -p build && /usr/bin/time -a -o $(STEPS) -f "$(1)	%e	%U	%S" $(MAKE) --no-print-directory

test:
	$(call step,render and layout) render layout
	$(call step,tables) tables
	$(call step,sizing rebuild) rebuild
	$(call step,pytest) pytest
	$(call step,signoff run) signoff

crossings:
	$(PYTHON) -m duibias.studies.crossings

# tune, tune_rf and startup of vco_top at every crossing: 60 runs, about 35 minutes three at a time
vco-crossings:
	$(PYTHON) -m duibias.studies.vco_crossings

# tune of vco_top at the locked corners with pre_layout 1 and 0 on the pairs and varactors: 6 runs, three at a time
prelayout:
	$(PYTHON) -m duibias.studies.prelayout

# the lowest stated Q of the spiral at which tune and tune_rf still meet their rows at the locked corners:
# at most 8 steps of 24 runs, about 7 minutes a step three at a time
spiral-q:
	$(PYTHON) -m duibias.studies.spiral_q

# studies outside sign-off: stable states (about half an hour on four cores) and the drift table
states:
	$(PYTHON) -m duibias.studies.states

drift:
	$(PYTHON) -m duibias.studies.drift_study

# the varactor on the kit's RF card against the quasi-static one, quoted in doc/vco_tables.rst
# hand checks of the varactor bus against vco_top runs: about 15 minutes on four cores
varactor-bus:
	$(PYTHON) -m duibias.studies.varactor_bus

nqs:
	$(PYTHON) -m duibias.varactor nqs

clean:
	rm -rf build

# tuning curves of the last signoff run, one PNG per corner
plots:
	$(PYTHON) -m duibias.plots build/signoff/duibias --out doc
