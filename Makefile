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
corner_temp = $(patsubst tt,27,$(patsubst ss_cold,-40,$(patsubst ff_hot,85,$(corner_name))))
at_options = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
sim = signoff sim $(CONFIG)

.PHONY: setup tran tune settle startup mc mc-split pn test signoff clean

setup:
	bash tools/setup.sh

tran: setup
	$(sim) tran_$(RANGE) --corner $(corner_name) $(at_options) --at code=$(CODE)

# The tuning rows also hold at the other temperature end of each corner, so a
# temperature is always given to keep make tune to one run.
tune: setup
	$(sim) tune_$(RANGE) --corner $(corner_name) $(if $(VDD),--at vdd=$(VDD)) --at temp=$(or $(T),$(corner_temp))

settle: setup
	$(PYTHON) tools/settle_record.py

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
