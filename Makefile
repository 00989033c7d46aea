# ------------------------------------------------------------------------------
# Makefile     build, sign-off and tests of kulver-gain
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/vga.toml
CELLS    := guard_ring resistor_array gain_switches input_pair aux_pair fold_mirror \
            comp_caps comp_switches nmos_bank pmos_bank fold_cascodes \
            second_stage bias_nmos bias_resistors opamp vga
CORNERS  := tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot

export PYTHONPATH := $(CURDIR)

.PHONY: all build checks signoff test views network comp_ron opamp vga lock clean

all: build checks signoff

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

signoff:
	$(SIGNOFF) run $(CONFIG)

# copy the schematics just written over the committed ones
views: build
	cp $(addprefix build/cells/,$(addsuffix .spice,$(CELLS))) cells/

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

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
