VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/aurtx.toml
BENCH ?= loop
comma := ,
CORNER ?= tt
RTL := $(wildcard rtl/*.sv)

.PHONY: setup test rtl flow layout layout-picture bench fits loop loop-full loop-worst plots phase-noise step crossings signoff release datasheet

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

rtl:
	verilator --lint-only -Wall --top-module aurtx_ctrl $(RTL)
	TMPDIR=/tmp yosys -q -e '.*' -p "read_slang -Weverything -Werror --top aurtx_ctrl $(RTL); hierarchy -check -top aurtx_ctrl; proc; check -assert"

# the stock flow into build/flow, with its slacks and route violations
flow: setup
	$(PYTHON) -m benches.flow

layout: setup
	$(PYTHON) layout/pfdcp.py build/gds/pfdcp.gds

layout-picture: layout
	$(PYTHON) layout/picture.py build/gds/pfdcp.gds doc/pfdcp_layout.png

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the logic bench's fits at tt, ss and ff, from the current netlists with the extracted cell
FIT_CORNERS := tt ss ff

fits: layout
	signoff sim benches/fits.toml characterise --corner $(subst $(eval) ,$(comma),$(FIT_CORNERS)) --out build/fits-run

loop: layout
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m benches.plots lock build/signoff/aurtx.sim.loop/spec/loop/tt doc/lock_tt.png \
		--run "signoff sim $(CONFIG) loop --corner tt"

# long transistor runs outside the sign-off, each into its own folder
loop-full: layout
	signoff sim $(CONFIG) loop --corner $(CORNER) -D loop_run=full --out build/signoff/loop-full-$(CORNER)

loop-worst: layout
	signoff sim $(CONFIG) loop --corner $(CORNER) -D loop_run=worst --out build/signoff/loop-worst-$(CORNER)

plots: setup
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) -m benches.plots tuning build/signoff/aurtx.sim.vco/spec/vco/tt doc/tuning_tt.png \
		--run "signoff sim $(CONFIG) vco --corner tt"

phase-noise: layout
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) -m benches.phase_noise_plot build/signoff/aurtx.sim.model/spec/model/tt/jitter doc/phase_noise.png \
		--run "signoff sim $(CONFIG) model --corner tt"

step: layout
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m benches.plots step build/signoff/aurtx.sim.loop/spec/loop/tt doc/step_response.png \
		--run "signoff sim $(CONFIG) loop --corner tt"

# block benches at the crossings of supply, temperature and corners, outside the sign-off
# A run that fails does not stop make, because the recorder must write it down as failed. Each run
# is held at its crossing's temperature, since a row stated at one temperature would otherwise keep it.
CROSSINGS := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSSING_TEMP_ss_cold := -40
CROSSING_TEMP_ff_hot_low := 125
CROSSING_TEMP_ss_rc_low := 125
CROSSING_TEMP_ff_rc_high := -40
CROSSING_BENCHES := vco pfd pfdcp div cp iref model
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench)-$(corner).time))

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m benches.crossings benches/crossings.toml build/crossings doc/crossings.rst \
		--benches $(CROSSING_BENCHES) --corners $(CROSSINGS) --command "$(strip make $(filter -j%,$(MAKEFLAGS)) crossings)"

$(CROSSING_RUNS): build/crossings/%.time: layout
	@mkdir -p build/crossings
	/usr/bin/time -o $@ -f 'exit %x\nwall %e\nuser %U\nsystem %S' \
		signoff sim benches/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
		--at temp=$(CROSSING_TEMP_$(word 2,$(subst -, ,$*))) -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1 || true

signoff: layout
	signoff run $(CONFIG)

release: layout
	signoff run $(CONFIG) --release

# datasheet figures from the last whole sign-off of both configurations
datasheet: setup
	$(PYTHON) -m benches.datasheet doc/datasheet_figures.rst
