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
range_level = $(if $(filter lo,$(RANGE)),1,0)
ifeq ($(filter hi lo,$(RANGE)),)
$(error RANGE must be hi or lo, not $(RANGE))
endif
at_options = $(if $(VDD),--at vdd=$(VDD)) $(if $(T),--at temp=$(T))
sim = signoff sim $(CONFIG)

.PHONY: setup tran tune settle startup mc mc-corners mc-split crossings model-map model-supply model-coupling pn test signoff layout pex layout-plot clean

setup:
	bash tools/setup.sh

tran: setup layout
	$(sim) tran_$(RANGE) --corner $(corner_name) $(at_options) --at code=$(CODE)

# the hot and cold tuning rows: make tune CORNER=ss T=85, make tune CORNER=ff T=-40
tune: setup layout
	$(sim) tune_$(RANGE) --corner $(corner_name) $(at_options)

settle: setup layout
	$(PYTHON) tools/settle_record.py

startup: setup layout
	$(sim) startup --corner $(corner_name) $(at_options)

pn: setup layout
	$(sim) pn --corner $(corner_name) $(at_options)

# the mc bench judges high range code 8 at tt by default, as CI runs it
mc: setup layout
	$(sim) mc --samples $(SAMPLES) -j 2 --corner $(corner_name) $(at_options) --at lo_level=$(range_level) --at code=$(CODE)

# records outside CI, two simulations at a time
crossings: setup layout
	$(PYTHON) tools/records.py crossings

mc-corners: setup layout
	$(PYTHON) tools/records.py mc-corners --samples $(SAMPLES)

mc-split: setup layout
	$(PYTHON) tools/records.py mc-split --samples $(SAMPLES)

# records made with the model bench, about six minutes a run
MAP_TEMPS ?= -40,-10,27,55,85

model-map: setup layout
	$(PYTHON) tools/model_records.py map --temps=$(MAP_TEMPS)

model-supply: setup layout
	$(PYTHON) tools/model_records.py supply

model-coupling: setup layout
	$(PYTHON) tools/model_records.py coupling

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

# the drawn core: KLayout PCells from layout/qcore.py, then the core signed off alone
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout:
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/qcore.py -rd out=build/layout/qcore.gds

pex: setup layout
	signoff run signoff/qcore.toml
	$(sim) tran_hi --corner $(corner_name)

layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/layout/qcore.gds doc/qcore_layout.png

clean:
	rm -rf build
