# Ten-phase ring PLL

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup build test pytest signoff lock-plot tuning-plot clean

all: build

# Install the Python packages
setup:
	bash .ci/setup.sh

# Check every block file and bench parses
build:
	$(PYTHON) benches/checknet.py spice/*.spice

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

# Sweep the ring over seven control points at the typical corner and plot its tuning curves
tuning-plot: setup
	mkdir -p build/tuning
	$(PYTHON) benches/handrun.py --corner tt --dir build/tuning --cells ring,replica,buf,tapbuf,div2,divload \
		$(PYTHON) benches/ring.py --points 7 > build/tuning/ring.log
	$(PYTHON) benches/plot_tuning.py build/tuning/ring.log doc/plots/tuning_tt.png tt \
		--run "make tuning-plot (seven-point ring sweep)"

clean:
	rm -rf build
