# Ten-phase ring PLL

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
LOOP_CELLS := ring,replica,buf,tapbuf,divload,div2,cml2cmos,tspc,pfd,cp,lf,dutydet
SIGNED_SETTLE := build/signoff/pll/spec/loop/tt/settle.txt
SIM_SETTLE := build/signoff/pll.sim.loop/spec/loop/tt/settle.txt

.PHONY: dutydet-mismatch datasheet spacing-slow ratio-study all setup build gds extract layout-plot model test pytest signoff logic flow duty duty-filters duty-serial lock-plot loop-long loop-ratios tuning-plot noise-plot coldstart ramp crossings clean

all: build

# Install the Python packages
setup:
	bash .ci/setup.sh

# Check every block file and bench parses, compile the model and draw the layouts
build: model gds extract
	$(PYTHON) benches/checknet.py spice/*.spice

# Draw each drawn block's GDS from its script
LAYOUTS := build/gds/ring.gds build/gds/replica.gds

gds: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/kit.py
	mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# Extract the drawn blocks, merge each MOS's extracted fingers into one device and ground the smallest coupling
# Magic extracts every finger as a device of its own, which doubled the ring's cost a time point.
EXTRACTED := build/extracted/ring_reduced.spice build/extracted/replica_reduced.spice

extract: $(EXTRACTED)

build/extracted/%_reduced.spice: build/gds/%.gds spice/%.spice layout/extract.toml layout/reduce.py
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/reduce.py build/extracted/$*.spice $@

# Draw the ring and render it for its guide
layout-plot:
	$(PYTHON_EXE) layout/ring.py build/gds/ring.gds doc/plots/ring_layout.png

# Compile the Verilog-A oscillators of the model
model: build/model/oscillator.osdi build/model/oscillator_bank.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# Run the unit tests, then sign-off on every configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "=== signoff run $$config"; signoff run $$config; done

# Run the logic bench: Icarus cases, reset test, d_cosim run and Yosys synthesis
logic:
	$(PYTHON) benches/logic.py

# Run the flow bench: the stock OpenROAD flow on the logic in build/flow, then timing at slow and fast
# The routed design is build/flow/results/ihp-sg13g2/pll_logic/base/6_final.{odb,gds,v}, the timing reports build/flow/sta/.
flow:
	NUM_CORES=1 $(PYTHON) benches/flow.py

# Plot the lock of the settling run that signoff ran at the typical corner
# Take the run of the last signoff run, or run the loop bench alone through signoff sim when there is none.
lock-plot: setup model
	@if [ -f $(SIGNED_SETTLE) ]; then \
		$(PYTHON) benches/plot_lock.py $(SIGNED_SETTLE) --vctrl "v(vctrl)" --run "settling run of signoff run, extracted ring and replica"; \
	else \
		signoff sim signoff/pll.toml loop --corner tt && \
		$(PYTHON) benches/plot_lock.py $(SIM_SETTLE) --vctrl "v(vctrl)" --run "settling run of signoff sim loop, extracted ring and replica"; \
	fi

# Run the settling run at the typical corner 0.5 us past its settled end and compare its figures
loop-long: setup model extract
	$(PYTHON) benches/handrun.py --corner tt --dir build/loop-long --cells $(LOOP_CELLS) \
		$(PYTHON) benches/loopsplit.py --settle-only --extend 0.5e-6

# Run the settling run and the model's settling scenario at N = 24 and 28 at the typical corner
# Each ratio takes about 15 CPU-minutes on one core; the logs are build/loop-ratio-24.log and build/loop-ratio-28.log.
loop-ratios: setup model extract
	@set -e; for ratio in 24 28; do \
		echo "loop bench at N = $$ratio, tt: build/loop-ratio-$$ratio.log"; \
		$(PYTHON) benches/handrun.py --corner tt --dir build/loop-ratio-$$ratio --cells $(LOOP_CELLS) \
			$(PYTHON) benches/loopsplit.py --ratio $$ratio > build/loop-ratio-$$ratio.log 2>&1 || \
			{ tail -20 build/loop-ratio-$$ratio.log; exit 1; }; \
		grep -E "^[a-z_0-9]+ = " build/loop-ratio-$$ratio.log; \
	done

# Run the duty bench's four mismatch samples at one corner, two at a time, as CI does
DUTY_CORNER ?= tt
duty: setup extract
	signoff sim signoff/pll.toml duty --corner $(DUTY_CORNER) --out build/duty-$(DUTY_CORNER) -j 2

# Run the duty bench at tt, mismatch seed 1, then rerun its last search steps and stored codes with the
# detector's filters preset to the bench's means, outside CI; the log is build/duty-filters.log
DUTY_CELLS := ring,replica,buf,tapbuf,div2,divload,dutydet
DUTY_FILTER_NS ?= 100
duty-filters: setup extract
	@mkdir -p build; log=build/duty-filters.log; echo "duty bench with the filter check at tt, mismatch seed 1: $$log"; \
	$(PYTHON) benches/handrun.py --corner tt --seed 1 --dir build/duty-filters --cells $(DUTY_CELLS) \
		$(PYTHON) benches/duty.py --filters $(DUTY_FILTER_NS) > $$log 2>&1 || { tail -20 $$log; exit 1; }; \
	grep -E "^[a-z_0-9]+ = " $$log

# Search the detector's trip points over mismatch seeds 1 to 8 at tt, slow and fast, outside CI
# The search deck alone runs, two samples at a time; the logs are in build/dutydet-mismatch/all/.
dutydet-mismatch: setup
	$(PYTHON) benches/dutydet_mismatch.py --corners tt,slow,fast --seeds 1-8

# Run the serial trim of buffer 0 through the transistor detector at tt, mismatch seed 1, outside CI
# The logic's trim engine runs through d_cosim, and the buffer's code sweep gives the parallel search's code.
# It took 42 CPU-minutes at tt; the log is build/duty-serial.log.
duty-serial: setup extract
	@mkdir -p build; log=build/duty-serial.log; echo "serial duty trim at tt, mismatch seed 1: $$log"; \
	$(PYTHON) benches/handrun.py --corner tt --seed 1 --dir build/duty-serial --cells dutydet,buf,replica \
		$(PYTHON) benches/dutyserial.py > $$log 2>&1 || { tail -20 $$log; exit 1; }; \
	grep -E "^[a-z_0-9]+ = " $$log

# Sweep the ring over seven control points at the typical corner and plot its tuning curves
tuning-plot: setup extract
	mkdir -p build/tuning
	$(PYTHON) benches/handrun.py --corner tt --dir build/tuning --cells ring,replica,buf,tapbuf,div2,divload \
		$(PYTHON) benches/ring.py --points 7 > build/tuning/ring.log
	$(PYTHON) benches/plot_tuning.py build/tuning/ring.log doc/plots/tuning_tt.png tt \
		--run "make tuning-plot (seven-point ring sweep)"

# Run the model bench at one corner (slow by default, the worst) and plot the jitter budget's phase noise by source
NOISE_CORNER ?= slow
NOISE_DIR := build/noise-$(NOISE_CORNER)
noise-plot: setup model extract
	@mkdir -p build; if [ ! -f $(NOISE_DIR)/jitter_spectrum.txt ]; then \
		$(PYTHON) benches/handrun.py --corner $(NOISE_CORNER) --dir $(NOISE_DIR) --cells $(LOOP_CELLS) \
			$(PYTHON) benches/model.py > $(NOISE_DIR).log; \
	fi
	$(PYTHON) benches/plot_noise.py $(NOISE_DIR)/jitter_spectrum.txt \
		--run "model bench at $(NOISE_CORNER), make noise-plot, extracted ring and replica"

# Compare pump and band choices against the bandwidth spread over ratios, on the fits of the last signoff run
RATIO_FOLDERS ?= $(wildcard build/signoff/pll/spec/model/tt build/signoff/pll/spec/model/slow build/signoff/pll/spec/model/fast)
ratio-study:
	@test -n "$(RATIO_FOLDERS)" || { echo "no model bench folders: run signoff first, or set RATIO_FOLDERS"; exit 1; }
	$(PYTHON) model/ratio_study.py $(RATIO_FOLDERS)

# Write the datasheet from the last signoff run
# PARTIAL=1 writes rows that the run lacks as not in this run, for a look at a partial run; commit no such file.
datasheet:
	$(PYTHON) benches/datasheet.py $(if $(PARTIAL),--partial)

# Run the spacing bench's ten mismatch samples at the slow corner through signoff sim
# The figures of each sample stay in $(SPACING_OUT)/spec/values.csv and the summary in $(SPACING_OUT).log.
SPACING_OUT ?= build/spacing-slow
SPACING_JOBS ?= 2
spacing-slow: setup extract
	@mkdir -p $(dir $(SPACING_OUT))
	signoff sim signoff/pll.toml spacing --corner slow -j $(SPACING_JOBS) --out $(SPACING_OUT) > $(SPACING_OUT).log 2>&1; \
		status=$$?; cat $(SPACING_OUT).log; exit $$status

# Cold start of the model with the logic through d_cosim at N = 24, 28 and 32, typical corner
coldstart: setup model extract
	$(PYTHON) benches/handrun.py --corner tt --dir build/coldstart --cells $(LOOP_CELLS) $(PYTHON) model/coldstart.py

# Lock at -40 C next to a band boundary, then ramp the model's temperature to 125 C, typical corner
ramp: setup model extract
	$(PYTHON) benches/handrun.py --corner tt --dir build/ramp --cells $(LOOP_CELLS) $(PYTHON) model/ramp.py

# Run each block's shortest bench once at the crossings, one simulation at a time, outside CI
# Narrow it with CROSSING_CORNERS=cross_sc or CROSSING_BENCHES=pfd,tspc, and move it with CROSSING_OUT.
CROSSING_CORNERS ?= cross_sc,cross_fh
CROSSING_BENCHES ?= divchain,pfd,tspc,dutydet,buf,ring
CROSSING_OUT ?= build/crossings
crossings: setup extract
	$(PYTHON) benches/crossings.py --out $(CROSSING_OUT) --corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES)

clean:
	rm -rf build
