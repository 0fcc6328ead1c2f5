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

.PHONY: setup tran tune span settle startup mc mc-corners mc-split crossings speed model-map model-supply model-coupling pn model test signoff layout pex layout-plot plots clean

setup:
	bash tools/setup.sh

tran: setup layout
	$(sim) tran_$(RANGE) --corner $(corner_name) $(at_options) --at code=$(CODE)

# the hot and cold tuning rows: make tune CORNER=ss T=85, make tune CORNER=ff T=-40
tune: setup layout
	$(sim) tune_$(RANGE) --corner $(corner_name) $(at_options)

# codes 0 and 15 of every band, as the typical die's rows: make span T=-40
span: setup layout
	$(sim) span_$(RANGE) --corner $(corner_name) $(at_options)

settle: setup layout
	$(PYTHON) tools/settle_record.py

startup: setup layout
	$(sim) startup --corner $(corner_name) $(at_options)

pn: setup layout
	$(sim) pn --corner $(corner_name) $(at_options)

# the model at one corner, and the range's every code from its table
model: setup layout
	$(sim) model --corner $(corner_name) $(at_options) --out build/model
	$(PYTHON) -m spurquad.model build/model --range $(RANGE)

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

# the period at code 0 against added drain and timing capacitance, extracted core
speed: setup layout
	$(PYTHON) tools/speed_record.py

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

# the datasheet's plots, each from a fresh run on the extracted core
runs = build/signoff/spurquad.sim
run_commit = $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain -- ip benches layout signoff spurquad), with changes)
plot_source = extracted core, signoff sim at commit $(run_commit)

plots: setup layout
	$(sim) tran_hi --corner tt --at code=8
	$(PYTHON) tools/plot_waves.py $(runs).tran_hi/spec/tran_hi/tt_code_8.0/tran_c8.raw doc/tran_hi_tt_code8.png \
		--title "tran_hi at tt, code 8, mixer gates ($(plot_source))"
	$(sim) startup --corner tt
	$(PYTHON) tools/plot_startup.py $(runs).startup/spec/startup/tt doc/startup_tt.png --start i_alone \
		--title "startup at tt, I kicked alone ($(plot_source))"
	$(sim) mc --samples 30 -j 2 --corner tt --at lo_level=0 --at code=8
	$(PYTHON) tools/plot_mismatch.py $(runs).mc/spec doc/mismatch_phase_tt.png --samples 30 \
		--title "mc at tt, code 8, 30 seeds ($(plot_source))"

clean:
	rm -rf build
