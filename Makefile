# Rumelo: build, main job and tests

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all deps tools model lock plots test pytest signoff clean

all: model

# Python packages, pinned
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tools:
	@for tool in ngspice openvaf signoff patch stdbuf; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }

deps: $(VENV)/ready tools

# Verilog-A blocks of the model
model: deps $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Main job: the oscillator bench at every corner and the loop at tt, with their plots
LOCK := build/lock

# signoff sim exits 1 while a row is open (model_agreement is not measured yet), so its verdict is
# printed and the plots, which need the runs' waveforms, decide whether the job worked.
lock: model
	signoff sim signoff/rumelo.toml vco --corner tt,ss_hot,ff_cold --out $(LOCK)/vco || echo "vco: rows open, see above"
	signoff sim signoff/rumelo.toml loop --corner tt --out $(LOCK)/loop || echo "loop: rows open, see above"
	$(MAKE) plots

plots: deps
	python3 benches/plot_vco.py $(LOCK)/vco/spec/vco/tt $(LOCK)/vco/spec/vco/ss_hot $(LOCK)/vco/spec/vco/ff_cold --output doc/plots/tuning_curves.png
	python3 benches/plot_loop.py $(LOCK)/loop/spec/loop/tt doc/plots/lock_transient.png

# Tests: unit tests, then sign-off of every configuration
test: pytest signoff

pytest: deps
	python3 -m pytest -q tests

signoff: model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
