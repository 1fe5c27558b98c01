# Rumelo: build, main job and tests

SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all deps tools model lock plots crossings stress test pytest signoff clean

all: model

# Python packages, pinned
$(VENV)/ready: requirements.txt | tools
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tools:
	@for tool in python3 ngspice openvaf signoff patch stdbuf iverilog vvp yosys; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@python3 -c "import ensurepip, venv" 2>/dev/null || { echo "python3-venv is not installed"; exit 1; }
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds sky130A"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT=$(PDK_ROOT) does not hold sky130A"; exit 1; }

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

# Crossings of the ranges that the corners miss, outside CI. A bench that misses a row there
# still records its figures, so its verdict is printed and the target goes on.
CROSSINGS := build/crossings
CROSSING_BENCHES := divider monitor monitor_preset monitor_tank pump bias vco pfd_pump model loop

crossings: model
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/rumelo.toml $$bench --samples 0 --corner ss_hot --at temp=-40 --out $(CROSSINGS)/$$bench/slow_cold || echo "$$bench slow and cold: rows open"; \
	  signoff sim signoff/rumelo.toml $$bench --samples 0 --corner ff_cold --at temp=125 --at vdd=1.71 --out $(CROSSINGS)/$$bench/fast_hot || echo "$$bench fast and hot: rows open"; \
	  signoff sim benches/crossings.toml $$bench --samples 0 --corner ss_lowrc --out $(CROSSINGS)/$$bench/ss_lowrc || echo "$$bench ss with low R and C: rows open"; \
	  signoff sim benches/crossings.toml $$bench --samples 0 --corner ff_highrc --out $(CROSSINGS)/$$bench/ff_highrc || echo "$$bench ff with high R and C: rows open"; \
	done

# Event runs outside CI for their time: the loop's stress runs, the supply ramps and the NQS tank.
# A miss is recorded and the target goes on.
STRESS := build/stress

stress: model
	@for bench in loop_stress power_up vco_nqs; do \
	  signoff sim benches/stress.toml $$bench --corner tt,ss_hot,ff_cold --out $(STRESS)/$$bench || echo "$$bench: rows open, see above"; \
	done

# Tests: unit tests, then sign-off of every configuration
test: pytest signoff

pytest: model
	python3 -m pytest -q tests

signoff: model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

clean:
	rm -rf build
