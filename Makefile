# Torbit: netlists, logic build, tests and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export TMPDIR ?= /tmp
PYTHON_EXE ?= python3

LEAVES := sw_slice sw_rst drv cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
STIMULI := build/dc_stimulus.spice build/power_stimulus.spice build/power_modes_stimulus.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl stimuli cdac layout plot plots crossings power-modes test clean
.DELETE_ON_ERROR:

all: netlists cdac rtl stimuli layout

netlists: $(NETLISTS)

# Runs started together need their own undo store, and xschem wants a home folder.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

# Device-voltage checks that the comparator and driver benches include, on their instances' nets
MARGINS := build/margins_comparator.spice build/margins_driver.spice
all: $(MARGINS)

build/margins_comparator.spice: build/xschem/cmp.spice scripts/margins.tcl
	tclsh scripts/margins.tcl $< xcmp=top,vcm,cmp_clk,q,vdda,0 > $@

build/margins_driver.spice: build/xschem/drv.spice scripts/margins.tcl
	tclsh scripts/margins.tcl $< xdrv7=top_in,smp,up,dn,vdda7,0,tg_n7,tg_p7,smp_n7,smp_p7,up_p7,dn_n7 xdrv0=top_in,smp,up,dn,vdda0,0,tg_n0,tg_p0,smp_n0,smp_p0,up_p0,dn_n0 > $@

cdac: spice/cdac.spice spice/cdac_wired.spice

spice/cdac.spice spice/cdac_wired.spice &: spice/cdac.tcl
	tclsh $< spice/cdac.spice spice/cdac_wired.spice

layout: build/layout/cdac.gds

# Magic leaves its .mag cells beside the GDS.
build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/$< > cdac.log 2>&1 || { cat cdac.log; exit 1; }
	@test -s $@ || { cat $(@D)/cdac.log; echo "magic wrote no GDS"; exit 1; }

plot: doc/layout.png

doc/layout.png: layout/plot.py build/layout/cdac.gds
	$(PYTHON_EXE) $< build/layout/cdac.gds $@

rtl: build/sar_ctrl.vvp

build/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

stimuli: $(STIMULI)

build/%_stimulus.spice: benches/%_frames.tcl scripts/stimulus.tcl
	@mkdir -p $(@D)
	tclsh scripts/stimulus.tcl $< > $@

test: all
	tclsh tests/run.tcl $(CONFIGS)

clean:
	rm -rf build

# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
crossings: all
	tclsh crossings/run.tcl

# Analog power in all six modes at tt, outside CI, for the datasheet.
power-modes: all
	signoff sim sweeps/power_modes.toml power_modes --corner tt --out build/power_modes

# Datasheet plots from the model's records of a sign-off run at tt and from make power-modes.
MODEL_RUN ?= build/signoff/torbit/spec/model/tt
plots: plot
	tclsh scripts/plots.tcl $(MODEL_RUN)/ramp.txt $(MODEL_RUN)/sine.txt build/power_modes/spec/values.csv doc
