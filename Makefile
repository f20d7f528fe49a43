# nailpipe build and test

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := sampler ota comparator ladder bias dac_unit clock_gate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists sim test unit-test clean crossings

all: netlists cosim synth layout layout-netlist

netlists: $(NETLISTS) build/power/nailpipe.sp build/pd_current/nailpipe.sp

# the power split bench's copy of the top level, with a sense resistor in each block's supply and reference nodes
build/power/nailpipe.sp: spice/nailpipe.sp benches/sense_supplies.py
	@mkdir -p build/power
	$(PYTHON) benches/sense_supplies.py $< $@

# the power-down bench's copy, which senses the common-mode input too
build/pd_current/nailpipe.sp: spice/nailpipe.sp benches/sense_supplies.py
	@mkdir -p build/pd_current
	$(PYTHON) benches/sense_supplies.py --nodes vdd,vrefp,vrefn,vcm $< $@

# xschem exits 0 on some failures, so the netlist itself is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# whole ADC at typical, printing its codes and SNDR
sim: all
	signoff sim signoff/nailpipe.toml sine --corner tt

# each block's shortest bench at the five corner crossings outside CI (about an hour on two cores)
CROSSINGS := fast_low_cold,ss_passive_low_hot,ss_passive_low_cold,ff_passive_high_hot,ff_passive_high_cold
# A missed row does not stop the sweep, so every bench runs; the target fails at the end.
crossings: all
	status=0; \
	for bench in sampler ota_loop settling bias_startup comparator; do \
		signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) -j 2 --out build/crossings/$$bench || status=1; \
	done; \
	signoff sim signoff/crossings/crossings.toml pd_current --corner ss_passive_low_hot,ff_passive_high_hot \
		-j 2 --out build/crossings/pd_current || status=1; \
	exit $$status

# signoff on each configuration, with the logic testbenches and the unit tests beside it
# The unit tests run while signoff's last long simulations leave cores idle, and their log is printed at the end.
# The line calls make by name, not as $(MAKE), because make -n runs a line with $(MAKE) and would start signoff.
test: all
	@mkdir -p build
	( make --no-print-directory unit-test > build/unit-test.log 2>&1 ) & tests=$$!; \
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) ;; *) signoff run $$config || { status=1; break; };; esac; \
	done; \
	wait $$tests || status=1; \
	cat build/unit-test.log; \
	exit $$status

unit-test: logic-test logic-gate-test
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# conversion control: Icarus testbench, d_cosim build, synthesis onto sky130_fd_sc_hd

CONTROL_RTL := rtl/conversion_control.sv
CONTROL_SIM := rtl/dlclkp_model.sv
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: cosim synth logic-test logic-gate-test

cosim: build/cosim/conversion_control.vvp

build/cosim/conversion_control.vvp: rtl/conversion_control_cosim.sv $(CONTROL_RTL) $(CONTROL_SIM)
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s conversion_control_cosim -o $@ $^

build/logic/conversion_control_tb.vvp: rtl/conversion_control_tb.sv $(CONTROL_RTL) $(CONTROL_SIM)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s conversion_control_tb -o $@ $^

logic-test: build/logic/conversion_control_tb.vvp
	vvp -n $<

synth: build/synth/conversion_control.spice

# the cell list goes to cells.txt, for the [[cell]] entries of the transistor-level benches
build/synth/conversion_control.spice: flow/synth.tcl flow/netlist_spice.py $(CONTROL_RTL) spice/conversion_control_cosim.sp
	@mkdir -p build/synth
	PDK_ROOT=$(PDK_ROOT) yosys -q -l build/synth/yosys.log -c flow/synth.tcl
	$(PYTHON) flow/netlist_spice.py build/synth/conversion_control.json $(HD)/spice/sky130_fd_sc_hd.spice \
		$(HD_LIB) conversion_control $@ > build/synth/cells.txt
	@ports() { sed -n '/^\.subckt/,/^[^+.]/p' $$1 | sed '$$d' | tr -d '+\n' | tr -s ' '; }; \
	[ "$$(ports $@)" = "$$(ports spice/conversion_control_cosim.sp)" ] || \
		{ echo "$@: ports differ from spice/conversion_control_cosim.sp"; rm -f $@; exit 1; }

# the same testbench on the synthesised netlist, with the kit's functional models
build/logic/conversion_control_gate_tb.vvp: rtl/conversion_control_tb.sv build/synth/conversion_control.spice
	@mkdir -p build/logic
	iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s conversion_control_tb -o $@ \
		rtl/conversion_control_tb.sv build/synth/conversion_control.v \
		$(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v

logic-gate-test: build/logic/conversion_control_gate_tb.vvp
	vvp -n $<

# the stock OpenROAD flow on sky130hd, printing its violations and slacks
.PHONY: flow
flow:
	flow/orfs.sh build/flow

# datasheet plots from one run of the sine and wakeup benches at tt (about 30 minutes on two cores);
# PLOTS_RUN may name the folder of an earlier run, whose commit.txt gives the commit it ran
PLOTS_RUN ?= build/plots
PLOTS_NOTE = signoff sim signoff/nailpipe.toml sine wakeup --corner tt, commit $$(cat $(PLOTS_RUN)/commit.txt), mdac1 extracted

.PHONY: plots power-split

# power by block at tt, recorded in the datasheet (about 10 minutes on one core)
power-split: all
	signoff sim signoff/nailpipe.toml power_split --corner tt --out build/power_split

plots: doc/sine_spectrum.png doc/wakeup_codes.png doc/model_linearity.png doc/mdac1.png

$(PLOTS_RUN)/commit.txt:
	commit=$$(git describe --always --dirty) && \
	signoff sim signoff/nailpipe.toml sine wakeup --corner tt --samples 0 -j 2 --out $(PLOTS_RUN) && \
	echo $$commit > $@

doc/sine_spectrum.png: $(PLOTS_RUN)/commit.txt model/plots.py
	$(PYTHON) -m model.plots spectrum $(PLOTS_RUN)/spec/sine/tt $@ --vdd 1.8 --run "$(PLOTS_NOTE)"

doc/wakeup_codes.png: $(PLOTS_RUN)/commit.txt model/plots.py
	$(PYTHON) -m model.plots wakeup $(PLOTS_RUN)/spec/wakeup/tt $@ --vdd 1.8 --run "$(PLOTS_NOTE)"

# the model's ramp with the parameters of the first of two mismatch samples at slow_hot (about 6 minutes)
MODEL_RUN ?= build/plots_model
MODEL_NOTE = signoff sim signoff/nailpipe.toml model --corner slow_hot --samples 2, commit $$(cat $(MODEL_RUN)/commit.txt), mdac1 extracted

$(MODEL_RUN)/commit.txt:
	commit=$$(git describe --always --dirty) && \
	signoff sim signoff/nailpipe.toml model --corner slow_hot --samples 2 --out $(MODEL_RUN) && \
	echo $$commit > $@

doc/model_linearity.png: $(MODEL_RUN)/commit.txt model/plots.py model/pipeline.py
	$(PYTHON) -m model.plots linearity $(MODEL_RUN)/spec/model/slow_hot_sample_1 $@ --run "$(MODEL_NOTE)"

# mdac1 layout: Magic draws it from layout/mdac1.tcl with the kit's device generators

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYERS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PYTHON_EXE ?= python3
MDAC1_TCL := layout/mdac1.tcl layout/mdac1_shapes.tcl layout/mdac1_dac.tcl layout/mdac1_ota.tcl

.PHONY: layout layout-netlist layout-png

layout: build/layout/mdac1.gds

# the netlist that every bench simulates for mdac1: Magic's extraction with each set of parallel fingers as one device
# signoff extract hands back the netlist that a configuration names in extracted, so mdac1_netlist is emptied here
# to get Magic's own.
layout-netlist: build/layout/mdac1_merged.spice

build/layout/mdac1_merged.spice: build/layout/mdac1.gds $(NETLISTS) spice/mdac1.sp layout/merge_parallel.py
	signoff extract -D mdac1_netlist= signoff/mdac1.toml mdac1
	$(PYTHON) layout/merge_parallel.py build/extracted/mdac1.spice $@

# Magic goes on after a script error, so its log is checked as well as the file
build/layout/mdac1.gds: $(MDAC1_TCL)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mdac1.tcl < /dev/null > build/layout/mdac1.log 2>&1
	@! grep -q -i 'error' build/layout/mdac1.log && test -s $@ || { cat build/layout/mdac1.log; echo "no layout in $@"; rm -f $@; exit 1; }

# picture of the layout for the docs, drawn by KLayout with the kit's layer colours
define MDAC1_PNG
import sys
import klayout.lay as lay
gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box)
view.save_image(png, 800, round(800 * box.height() / box.width()))
endef
export MDAC1_PNG

layout-png: doc/mdac1.png

doc/mdac1.png: build/layout/mdac1.gds
	$(PYTHON_EXE) -c "$$MDAC1_PNG" $< $(LAYERS) $@
