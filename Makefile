# spurquad: benches through signoff, measurement tests through pytest

RANGE ?= hi
CODE ?= 8
CORNER ?= tt
VDD ?=
T ?=
SAMPLES ?= 30

CONFIG := signoff/spurquad.toml
PYTHON ?= python3

# CORNER names the process; ss and ff take the slow-cold and fast-hot corners
corner_name = $(patsubst ss,ss_cold,$(patsubst ff,ff_hot,$(CORNER)))
at_options = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
sim = signoff sim $(CONFIG)

.PHONY: setup tran tune startup mc mc-split pn test signoff clean

setup:
	bash tools/setup.sh

tran: setup
	$(sim) tran_$(RANGE) --corner $(corner_name) $(at_options) --at code=$(CODE)

tune: setup
	$(sim) tune_$(RANGE) --corner $(corner_name) $(at_options)

startup: setup
	$(sim) startup --corner $(corner_name) $(at_options)

pn: setup
	$(sim) pn --corner $(corner_name) $(at_options)

mc: setup
	$(sim) mc --samples $(SAMPLES)

mc-split: setup
	bash tools/mc_split.sh $(SAMPLES)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
