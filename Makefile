# Newslew: build, whole-circuit run and checks
SIGNOFF ?= signoff
CONFIG  := signoff/newslew.toml
VVP     := build/rtl/sar_control.vvp
IVLNG   := $(shell dirname $$(readlink -f $$(command -v ngspice)))/../lib/ngspice/ivlng.vpi
CORNER  ?= tt
# a complete sign-off run, as `make signoff` leaves it, for the datasheet's curves and the model's corners
RUN     ?= build/signoff

.PHONY: all rtl system have-gnuplot plot test tests signoff blocks layout layout-plots crossings flow model-corners trim-record plots clean

all: plot

rtl: $(VVP)

# drawn core: each Magic script writes its cell's GDS into build/layout
LAYOUT_CELLS := error_amp dynamic_bias trim_dac
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# pictures of the drawn blocks; doc/plots holds the committed copies
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do \
	    klayout -zz -r doc/plots/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/plots/$${cell}_layout.png || exit 1; \
	done

# the datasheet's curves from a complete sign-off run into doc/plots; every input is checked
# before the first picture is written, so a missing bench output leaves doc/plots untouched
PLOT_SPEC := $(RUN)/newslew/spec
PLOT_DAC  := $(RUN)/trim_dac/spec/dac
PLOT_INPUTS := $(PLOT_SPEC)/system/tt/system.dat \
    $(foreach corner,tt slow fast, \
        $(PLOT_SPEC)/loadstep/$(corner)/loadstep.dat \
        $(PLOT_SPEC)/loop/$(corner)/loop_0ma.dat $(PLOT_SPEC)/loop/$(corner)/loop_20ma.dat \
        $(PLOT_SPEC)/psrr/$(corner)/psrr.dat \
        $(PLOT_SPEC)/trim/$(corner)_sample_1/command.log \
        $(PLOT_DAC)/$(corner)_sample_1/dac.dat)

plots: have-gnuplot
	@missing=0; for file in $(PLOT_INPUTS); do \
	    test -f $$file || { echo "make: $$file is missing (make signoff, or RUN=<run folder>)" >&2; missing=1; }; \
	done; exit $$missing
	tclsh doc/plots/plot_system.tcl $(PLOT_SPEC)/system/tt/system.dat doc/plots/startup.png "Start-up at tt"
	tclsh doc/plots/plot_loadstep.tcl $(PLOT_SPEC)/loadstep doc/plots/loadstep.png
	tclsh doc/plots/plot_loop.tcl $(PLOT_SPEC)/loop doc/plots/loop_gain.png
	tclsh doc/plots/plot_psrr.tcl $(PLOT_SPEC)/psrr doc/plots/psrr.png
	tclsh doc/plots/plot_trim.tcl $(PLOT_SPEC)/trim doc/plots/trim_error.png
	tclsh doc/plots/plot_dac.tcl $(PLOT_DAC) doc/plots/dac_transfer.png

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	test -s $@

# The VPI module comes with ngspice; Icarus loads it through -m at run time of the vvp file.
$(VVP): rtl/sar_control.sv rtl/clock_gate.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

system: rtl layout
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER) --out build/main

# the picture of the run goes to build/; doc/plots holds the committed copy
# checked first, so that a missing gnuplot stops make before the minutes of the whole-circuit run
have-gnuplot:
	@command -v gnuplot >/dev/null || { echo "make: gnuplot is needed for the picture (apt-get install gnuplot-nox)" >&2; exit 1; }

plot: have-gnuplot system
	tclsh doc/plots/plot_system.tcl build/main/spec/system/$(CORNER)/system.dat \
	    build/system_$(CORNER).png "Newslew start-up at $(CORNER), extracted core, signoff sim system"

tests:
	tests/run

# every configuration in signoff/, the whole circuit last; each one's verdict is kept
CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: rtl layout tests signoff

blocks: rtl layout
	benches/blocks/run_all.sh

# the logic through the stock OpenROAD flow into build/flow, with the flow bench's figures
flow:
	tclsh benches/flow.tcl

# each block's shortest bench at the four crossings of the ranges, outside CI (doc/crossings.md)
CROSSINGS       := slow_cold_high,fast_hot_low,slow_passives_low,fast_passives_high
CROSSING_BENCHES := comparator_block por level_shifter_block bias_gen_block biasstart \
                    switch_conductance dac amp_follower dyn_rest uvlo softstart loop psrr dropout iq \
                    loadstep follower
JOBS            ?= $(shell nproc)

crossings: rtl layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim crossings/newslew.toml $$bench --corner $(CROSSINGS) -j $(JOBS) \
	        --out build/crossings/$$bench || status=1; \
	done; exit $$status

# the model's parameters of each corner from a complete sign-off run (RUN); a run folder not
# named after its commit (ci_<hash>) needs COMMIT
COMMIT ?=

model-corners:
	tclsh model/corner_args.tcl $(RUN) $(COMMIT)

# the model's trim search over 1200 offsets at each corner's parameters, outside CI
trim-record:
	tclsh model/trim_record.tcl build/trim_record doc/trim_record.md 2

clean:
	rm -rf build spec
