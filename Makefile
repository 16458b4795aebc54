CONFIG ?= signoff/rovref.toml
BENCH ?= switching
CORNER ?= typical
VENV ?= build/venv
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
comma := ,
space := $(subst ,, )

.PHONY: setup test typical sim signoff layout crossings prbs nodesets plots long-record clean

setup:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# The whole circuit at typical, 240 DAC cycles, with the measure's figures
typical:
	signoff sim $(CONFIG) switching --corner typical

# Core and DAC slice layouts: Magic draws them from the kit's generators, then the rppd
# bodies get the EXTBlock and pSD marking that Magic leaves out
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rovref_core.tcl < /dev/null > magic.log 2>&1
	$(KLAYOUT_PYTHON) layout/mark_rppd.py build/layout/rovref_core_magic.gds build/layout/rovref_core.gds
	cd build/layout && timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rovref_dac.tcl < /dev/null > magic_dac.log 2>&1
	$(KLAYOUT_PYTHON) layout/mark_rppd.py build/layout/rovref_dac_magic.gds build/layout/rovref_dac.gds

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

prbs:
	$(PYTHON) -m rovref.prbs > benches/prbs9.inc

# Each block's short benches and the DAC slice at the crossings of the specification's ranges,
# and switching at the two skewed corners and the two with vdig off its usual end; figures in
# doc/crossings.rst
CROSSINGS = ss_cold_high,ss_hot_low,ff_cold_low,ff_hot_low,sf,fs,ss_passives_low,ff_passives_high,ss_cold_low_vdig_high,ff_hot_high_vdig_low,ff_cold_high,ss_hot_high
crossings: layout
	status=0; \
	for bench in startup ramp loop psrr; do \
	  signoff sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim sweeps/dac_crossings.toml dac --corner $(CROSSINGS) --out build/crossings/dac || status=1; \
	signoff sim sweeps/crossings.toml switching --corner sf,fs,ss_cold_low_vdig_high,ff_hot_high_vdig_low --out build/crossings/switching || status=1; \
	exit $$status

# Operating-point hints of the parked benches, from the settled end of startup at each corner and
# crossing. The crossings keep the order of their hint parameter in sweeps/crossings.toml.
HINT_CORNERS = typical slow_cold fast_hot $(subst $(comma),$(space),$(CROSSINGS))
HINT_RAWS = $(foreach corner,$(HINT_CORNERS),$(corner)=build/nodesets/spec/startup/$(corner)/startup.raw)
# A missed row does not stop the hints, and a failed run leaves no raw file for nodeset.py.
nodesets:
	-signoff sim sweeps/crossings.toml startup --corner $(subst $(space),$(comma),$(HINT_CORNERS)) --out build/nodesets
	$(PYTHON) -m rovref.nodeset $(HINT_RAWS) > benches/nodeset_top.inc
	$(PYTHON) -m rovref.nodeset --prefix "" $(HINT_RAWS) > benches/nodeset_loop.inc

# Datasheet curves from a sign-off run's folders, and the layout pictures
plots:
	$(PYTHON) doc/plots.py build/signoff/rovref
	$(KLAYOUT_PYTHON) doc/layout_plot.py core build/layout/rovref_core.gds doc/layout.png
	$(KLAYOUT_PYTHON) doc/layout_plot.py dac build/layout/rovref_dac.gds doc/layout_dac.png

# Long record of the model through the ideal modulator, outside CI: 2^18 cycles at each
# corner from the parameters that a model-bench run saved, spectrum in doc/sndr_spectrum.png.
# A missed stretch row ends signoff sim non-zero, and a failed run leaves no parameters.
MODEL_RUN ?= build/model
long-record:
	-test -f $(MODEL_RUN)/spec/model/typical/model_parameters.json || \
	  signoff sim $(CONFIG) model --corner typical,slow_cold,fast_hot --out $(MODEL_RUN)
	$(PYTHON) -m rovref.longrecord $(MODEL_RUN)/spec/model --points 262144 --png doc/sndr_spectrum.png

clean:
	rm -rf build
