VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/aurtx.toml
BENCH ?= loop
CORNER ?= tt

.PHONY: setup test bench loop plots signoff release

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q tests

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: setup
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m benches.plots lock build/signoff/aurtx.sim.loop/spec/loop/tt doc/lock_tt.png \
		--run "signoff sim $(CONFIG) loop --corner tt"

plots: setup
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) -m benches.plots tuning build/signoff/aurtx.sim.vco/spec/vco/tt doc/tuning_tt.png \
		--run "signoff sim $(CONFIG) vco --corner tt"

signoff: setup
	signoff run $(CONFIG)

release: setup
	signoff run $(CONFIG) --release
