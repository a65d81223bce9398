# Sibtau build and checks

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac codes step tran p1db wake pd startup noise servo
CORNER ?= tt

.PHONY: all rtl test check typical bench signoff clean

all: rtl

# Compile the sequencer for ngspice's d_cosim
rtl: build/rtl/sibtau_seq.vvp

build/rtl/sibtau_seq.vvp: rtl/sibtau_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

test: all
	tclsh tests/all.tcl

# Tests, then sign-off of every configuration
check: all
	tclsh tools/check.tcl

# Run the whole chain at one corner and print its figures
typical: all
	tclsh tools/typical.tcl $(CORNER) $(BENCHES)

bench: all
	signoff sim signoff/sibtau.toml $(BENCH) --corner $(CORNER)

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
