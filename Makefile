# Sibtau build and checks

.DELETE_ON_ERROR:

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := ac codes step tran p1db wake pd startup noise servo
CORNER ?= tt

.PHONY: all rtl test check typical powerup bench logic signoff clean

all: rtl layout flow

# Compile the sequencer for ngspice's d_cosim
rtl: build/rtl/sibtau_seq.vvp

build/rtl/sibtau_seq.vvp: rtl/sibtau_seq.sv build/rtl/kit_cells.v
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^ build/rtl/sg13g2_udp.v

# Take the models of the kit's cells that the RTL instantiates
build/rtl/kit_cells.v: tools/kit_cells.tcl
	tclsh tools/kit_cells.tcl $@

test: all
	tclsh tests/all.tcl

# Tests, then sign-off of every configuration
check: all
	tclsh tools/check.tcl

# Run the whole chain at one corner and print its figures
typical: all
	tclsh tools/typical.tcl $(CORNER) $(BENCHES)

# Wake from a power-up asleep at every corner, about an hour of one core each
powerup: all
	signoff sim -j 4 --out build/powerup benches/powerup.toml powerup --corner tt,slow_cold,fast_hot,slow_hot --samples 0

bench: all
	signoff sim signoff/sibtau.toml $(BENCH) --corner $(CORNER)

# Run the sequencer's self-checking bench and reset test in Icarus
logic:
	tclsh tools/logic.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec

# Draw the delay core, then add the rppd implant block that Magic leaves out of its GDS
.PHONY: layout picture
layout: build/gds/sibtau_core.gds

build/gds/sibtau_core.gds: layout/sibtau_core.tcl layout/extblock.py
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sibtau_core.tcl < /dev/null > build/gds/sibtau_core.log 2>&1 || (tail -20 build/gds/sibtau_core.log; exit 1)
	grep "^sibtau_core:" build/gds/sibtau_core.log
	test -s $@
	klayout -b -r layout/extblock.py -rd gds=$@

# Redraw the layout picture in doc
picture: doc/layout.png

doc/layout.png: build/gds/sibtau_core.gds layout/picture.py
	klayout -b -r layout/picture.py -rd gds=$< -rd png=$@ -rd width=800

# Draw the datasheet's plots from the last sign-off run
.PHONY: plots datasheet
plots:
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh tools/plots.tcl build/signoff/sibtau

# Write the datasheet's table of rows from the last sign-off runs
datasheet:
	tclsh tools/datasheet.tcl build/signoff/sibtau/report.json build/signoff/sibtau_core/report.json doc/datasheet_rows.rst

# Take the sequencer through the kit's OpenROAD flow, time it and write its transistor netlist
.PHONY: flow
flow:
	tclsh tools/flow.tcl
