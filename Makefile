VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/aurtx.toml
BENCH ?= loop
CORNER ?= tt
RTL := $(wildcard rtl/*.sv)

.PHONY: setup test rtl layout layout-picture bench loop loop-full loop-worst plots phase-noise step signoff release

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

layout: setup
	$(PYTHON) layout/pfdcp.py build/gds/pfdcp.gds

layout-picture: layout
	$(PYTHON) layout/picture.py build/gds/pfdcp.gds doc/pfdcp_layout.png

bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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

signoff: layout
	signoff run $(CONFIG)

release: layout
	signoff run $(CONFIG) --release
