# Ten-phase ring PLL

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup build model test pytest signoff lock-plot tuning-plot clean

all: build

# Install the Python packages
setup:
	bash .ci/setup.sh

# Check every block file and bench parses, and compile the model
build: model
	$(PYTHON) benches/checknet.py spice/*.spice

# Compile the Verilog-A oscillator of the model
model: build/model/oscillator.osdi

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

# Run the unit tests, then sign-off on every configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "=== signoff run $$config"; signoff run $$config; done

# Run the loop at the typical corner and plot its lock
lock-plot: setup
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/pll.sim.loop/spec/loop/tt/settle.txt --vctrl "v(vctrl)" \
		--run "settling run (schematic)"

# Run the ring bench at the typical corner and plot its tuning curves
tuning-plot: setup
	signoff sim signoff/pll.toml ring --corner tt
	$(PYTHON) benches/plot_tuning.py build/signoff/pll.sim.ring/spec/ring/tt/command.log doc/plots/tuning_tt.png tt

clean:
	rm -rf build
