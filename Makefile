# kei-split build and tests

RTL := rtl/sar_loop.sv rtl/kei_split_digital.sv rtl/kei_split_cosim.sv

.PHONY: all rtl test

all: rtl

rtl: build/rtl/kei_split_cosim.so

# Build the loop for d_cosim
# vlnggen names the library after its first argument ending in .v, so the wrapper is copied under that name.
build/rtl/kei_split_cosim.so: $(RTL)
	rm -rf build/rtl
	mkdir -p build/rtl
	cp rtl/sar_loop.sv rtl/kei_split_digital.sv build/rtl/
	cp rtl/kei_split_cosim.sv build/rtl/kei_split_cosim.v
	cd build/rtl && ngspice -- vlnggen -Wall sar_loop.sv kei_split_digital.sv kei_split_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { cat build/rtl/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

test: rtl
	tclsh tests/run.tcl

.PHONY: layout

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/split_dac.gds

# Draw the split array from its netlist
# Magic keeps running after a script error, so the GDS is removed first and its absence fails the build.
build/layout/split_dac.gds: layout/split_dac.tcl ip/split_dac.sp
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/split_dac.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { tail -n 20 build/layout/magic.log; echo "magic did not write $@"; exit 1; }

.PHONY: transfer check

# Convert the 16 levels at typical
transfer: rtl layout
	signoff sim signoff/kei_split.toml transfer --corner tt

# Run the tests, then every configuration in sign-off
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test layout
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

.PHONY: crossings offset-shares halfstep sine mismatch plots

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI
# CROSSINGS_FLAGS=--schematic runs the schematic array in place of the extracted one, CROSSINGS_OUT names
# another run folder, and CROSSINGS_BENCHES and CROSSINGS_CORNERS keep only the benches and crossings that
# they name.
crossings: rtl layout
	tclsh scripts/crossings.tcl

# Run transfer and timing at every corner and crossing with half the time step beside the benches' own step,
# outside CI; HALFSTEP_CONFIG, HALFSTEP_BENCHES, HALFSTEP_CORNERS and HALFSTEP_JOBS choose another run
halfstep: rtl layout
	tclsh scripts/halfstep.tcl

# Convert a near-Nyquist sine of 64 conversions on the whole converter and fit it, outside CI
# CORNER names a corner or crossing, METHOD gear or trap, STEP the simulator step. SINE_RERUN=yes reruns each
# code more than 1 LSB off its fit at half the step, in a window that starts SINE_WINDOW conversions early,
# with SINE_JOBS windows at once.
CORNER ?= tt
METHOD ?= gear
STEP ?= 1n
SINE_RERUN ?= no
SINE_WINDOW ?= 3
SINE_JOBS ?= 2

sine: rtl layout
	CORNER=$(CORNER) METHOD=$(METHOD) STEP=$(STEP) SINE_RERUN=$(SINE_RERUN) SINE_WINDOW=$(SINE_WINDOW) SINE_JOBS=$(SINE_JOBS) \
	    tclsh scripts/sine.tcl

# Split the offset sigma into the shares of the preamplifier pair, its loads and the latch, outside CI
offset-shares:
	tclsh scripts/offset_shares.tcl

.PHONY: clean
clean:
	rm -rf build

# Spread the bit weights by the kit's MIM mismatch, outside CI
mismatch:
	tclsh scripts/cap_mismatch.tcl --trials 20000

# Draw the datasheet's plots from the last sign-off run
plots:
	tclsh scripts/plots.tcl
