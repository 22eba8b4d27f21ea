# Newslew: build, whole-circuit run and checks
SIGNOFF ?= signoff
CONFIG  := signoff/newslew.toml
VVP     := build/rtl/sar_control.vvp
IVLNG   := $(shell dirname $$(readlink -f $$(command -v ngspice)))/../lib/ngspice/ivlng.vpi
CORNER  ?= tt

.PHONY: all rtl system plot test tests signoff blocks layout clean

all: plot

rtl: $(VVP)

# drawn core: each Magic script writes its cell's GDS into build/layout
LAYOUT_CELLS := error_amp dynamic_bias trim_dac
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	test -s $@

# The VPI module comes with ngspice; Icarus loads it through -m at run time of the vvp file.
$(VVP): rtl/sar_control.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

system: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER) --out build/main

# the picture of the run goes to build/; doc/plots holds the committed copy
plot: system
	tclsh doc/plots/plot_system.tcl build/main/spec/system/$(CORNER)/system.dat \
	    build/system_$(CORNER).png "Newslew start-up at $(CORNER), schematic, signoff sim system"

tests:
	tests/run

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

test: rtl tests signoff

blocks: rtl
	benches/blocks/run_all.sh

clean:
	rm -rf build spec
