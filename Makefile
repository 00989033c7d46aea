# ------------------------------------------------------------------------------
# Makefile     build, sign-off and tests of kulver-gain
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
APT_GET  ?= apt-get
CONFIG   := signoff/vga.toml
CELLS    := guard_ring resistor_array gain_switches input_pair aux_pair fold_mirror \
            comp_caps sink_cap comp_switches nmos_bank pmos_bank fold_cascodes \
            second_stage bias_nmos bias_resistors opamp vga
CORNERS  := tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot

export PYTHONPATH := $(CURDIR)
export PDK_ROOT   ?= /opt/pdk

.PHONY: all deps build checks cosim signoff test views network comp_ron opamp vga linearity \
        calibrate rise pulse pulse_check overload study lock clean

all: deps build checks cosim signoff

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

# installs what Debian and PyPI hold and is missing, and stops on any other
# tool that is missing
deps:
	@PYTHON=$(PYTHON) APT_GET=$(APT_GET) NGSPICE=$(NGSPICE) SIGNOFF=$(SIGNOFF) \
		bash scripts/deps.sh

# ------------------------------------------------------------------------------
# Layouts and schematics
# ------------------------------------------------------------------------------

build:
	$(PYTHON) -m kulver_gain build $(CELLS) --out build

# own layout checks: dummies at both ends of the gain resistor row, and a
# closed p+ ring around every gate of the input pair
checks: build
	$(PYTHON) -m kulver_gain.layout_check dummies build/gds/resistor_array.gds --cell resistor_array
	$(PYTHON) -m kulver_gain.layout_check guard build/gds/input_pair.gds --cell input_pair

# copy the schematics just written over the committed ones
views: build
	cp $(addprefix build/cells/,$(addsuffix .spice,$(CELLS))) cells/

# ------------------------------------------------------------------------------
# Co-simulation model of the control logic
# ------------------------------------------------------------------------------

cosim: build/cosim/vga_control.so

# vlnggen ends with status 0 even when Verilator or the compiler fails, so the
# folder is cleared first and the library looked for afterwards. The compile
# lines of its log must be there and must not hold -march=native.
build/cosim/vga_control.so: rtl/vga_control.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && OMP_NUM_THREADS=1 $(NGSPICE) -b vlnggen -- --build-jobs 2 \
		$(CURDIR)/rtl/vga_control.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "cosim: vlnggen wrote no $@" >&2; exit 1; }
	@grep -q -e '-c -o Vlng__ALL.o' build/cosim/vlnggen.log \
		|| { rm -f $@; echo "cosim: no compile line in build/cosim/vlnggen.log" >&2; exit 1; }
	@! grep -q -e '-march=native' build/cosim/vlnggen.log \
		|| { rm -f $@; echo "cosim: -march=native in build/cosim/vlnggen.log" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff:
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Design runs, outside CI
# ------------------------------------------------------------------------------

network: build
	$(SIGNOFF) sim $(CONFIG) network --corner $(CORNERS)

comp_ron: build
	$(SIGNOFF) sim $(CONFIG) comp_ron --corner $(CORNERS)

# op-amp figures of the datasheet: the benches on the extraction, and the
# drain-source margins on the schematic, whose device names the probes need
opamp: build
	$(SIGNOFF) sim $(CONFIG) opamp opamp_noise --corner $(CORNERS)
	$(SIGNOFF) sim $(CONFIG) opamp_op --schematic --corner $(CORNERS)

# channel and start-up figures of the vga at the corners and over the samples
vga: build
	$(SIGNOFF) sim $(CONFIG) channel startup --corner $(CORNERS) --samples 0
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 40

# transfer linearity and gain change at gain codes 0 and 31
linearity: build
	$(SIGNOFF) sim $(CONFIG) linearity --corner $(CORNERS) --samples 0

# compensation tables of the three parts, each swept at 27 C on the extracted
# vga of its process (ss_hot and ff_hot lend the ss and ff parts' models)
RUNS := build/signoff/vga.sim

calibrate: build
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt,ss_hot,ff_hot --samples 0
	$(PYTHON) -m kulver_gain.calibrate collect $(RUNS).calibration/spec/calibration

# rise bench with the committed tables, and gain code 12 of the calibration
# runner at tt_cold for comparison
rise: build cosim
	$(SIGNOFF) sim $(CONFIG) rise --corner $(CORNERS) --samples 0
	$(SIGNOFF) sim $(CONFIG) rise_point --corner tt_cold --samples 0

# full-size pulse at gain codes 0 and 31 with the committed tables, and the
# fall of code 0 at tt against a run at a 0.05 ns maximum step
# a clipped output for 2 us, then a pulse one bunch crossing later
overload: build
	$(SIGNOFF) sim $(CONFIG) overload --corner $(CORNERS) --samples 0

pulse: build cosim
	$(SIGNOFF) sim $(CONFIG) pulse --corner $(CORNERS) --samples 0

pulse_check: build cosim
	$(SIGNOFF) sim $(CONFIG) pulse_check --corner tt --samples 0

# every cap code at every corner's own temperature, and the window of one
# table for every part
study: build
	$(SIGNOFF) sim $(CONFIG) sweep --corner $(CORNERS) --samples 0
	$(PYTHON) -m kulver_gain.calibrate study $(RUNS).sweep/spec/sweep > build/rise_study.rst

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
