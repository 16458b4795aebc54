CONFIG ?= signoff/rovref.toml
BENCH ?= switching
CORNER ?= typical
VENV ?= build/venv
PYTHON ?= python3
comma := ,
space := $(subst ,, )

.PHONY: setup test typical sim signoff prbs nodesets plots clean

setup:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The whole circuit at typical, 240 DAC cycles, with the measure's figures
typical:
	signoff sim $(CONFIG) switching --corner typical

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

prbs:
	$(PYTHON) -m rovref.prbs > benches/prbs9.inc

# Operating-point hints of the parked benches, from the settled end of startup at each corner and
# crossing. The crossings keep the order of their hint parameter in sweeps/crossings.toml.
HINT_CORNERS = typical slow_cold fast_hot ss_cold_high ss_hot_low ff_cold_low ff_hot_low sf fs ss_passives_low ff_passives_high
HINT_RAWS = $(foreach corner,$(HINT_CORNERS),$(corner)=build/nodesets/spec/startup/$(corner)/startup.raw)
nodesets:
	signoff sim sweeps/crossings.toml startup --corner $(subst $(space),$(comma),$(HINT_CORNERS)) --out build/nodesets
	$(PYTHON) -m rovref.nodeset $(HINT_RAWS) > benches/nodeset_top.inc
	$(PYTHON) -m rovref.nodeset --prefix "" $(HINT_RAWS) > benches/nodeset_loop.inc

# Datasheet curves from a sign-off run's folders (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py build/signoff/rovref

clean:
	rm -rf build
