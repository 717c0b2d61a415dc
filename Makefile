PYTHON ?= python3
CONFIG := signoff/edram.toml
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup build layout stimulus tables test workload signoff model-records crossings vref-sweep setup-hold workload-records sequencer-records plots clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==8.3.4 gdstk==1.0.3

build: layout sequencer-netlist sequencer-cosim
	$(PYTHON) benches/stimulus.py --check
	$(PYTHON) design/characterise.py --out build/tables
	diff -r design/tables build/tables

layout: setup
	$(PYTHON) layout/column.py --out build/layout

stimulus:
	$(PYTHON) benches/stimulus.py

tables:
	$(PYTHON) design/characterise.py --out design/tables

test: setup sequencer-netlist
	$(PYTHON) -m pytest -q tests

workload: layout sequencer-netlist
	signoff sim $(CONFIG) workload --corner tt

signoff: setup build
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# retention of the model to failure against temperature at 1.98 V, outside CI; 85 C is the sign-off's own hot corners.
# results go to doc/design_notes.rst
MODEL_TEMPS := -40,0,27,55,85

model-records: setup layout
	-signoff sim $(CONFIG) model --corner ff_hot,sf_hot --at temp=$(MODEL_TEMPS) -j 2 --out build/model_records

# crossings of supply and temperature, outside CI; results go to doc/crossings.rst
CROSSINGS := ss_cold_high_vdd,ff_hot_low_vdd,fs_hot_low_vdd,sf_cold_low_vdd,ss_cold_passives_low,ff_hot_passives_high

crossings: setup layout
	signoff sim crossings/edram.toml read_access refresh sa_offset retention --corner $(CROSSINGS) --samples 3 -j 2 --out build/crossings

# vref raised toward a read 0 until the macro misreads, outside CI; results go to doc/design_notes.rst
vref-sweep: setup layout
	-signoff sim $(CONFIG) read_access --corner ff_hot --at vref=1.68,1.76,1.82,1.86,1.90 --out build/vref_sweep/ff_hot
	-signoff sim $(CONFIG) read_access --corner ss_cold --at vref=1.32,1.40,1.46,1.50,1.54 --out build/vref_sweep/ss_cold

# setup and hold of every input against CLK on the whole core at every corner, outside CI; results go to doc/design_notes.rst
# one whole-core run holds about 2.4 GB, so -j 5 fits the five corners in memory beside light work
SETUP_HOLD_JOBS ?= 2

setup-hold: setup layout
	signoff sim records/edram.toml setup_hold --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j $(SETUP_HOLD_JOBS) --out build/setup_hold

# the workload with the routed sequencer's gates at the slow-cold and fast-hot corners, outside CI;
# results go to doc/design_notes.rst. The supply current's limit is the specification's at tt alone,
# and signoff sim still prints the row missed at ff_hot, so make goes on past its exit code.
workload-records: setup layout sequencer-netlist
	-signoff sim $(CONFIG) workload --corner ss_cold,ff_hot -j 2 --out build/workload_records

# the model read for three times its own retention through the refresh sequencer, and again with the
# refresh held off in a patched copy, outside CI; results go to doc/design_notes.rst
sequencer-records: setup layout
	signoff sim records/edram.toml sequencer_records --corner ff_hot,sf_hot -j 2 --out build/sequencer_records

plots: layout
	$(PYTHON_EXE) doc/plots/layout.py build/layout doc/plots

clean:
	rm -rf build

# refresh sequencer: the stock OpenROAD flow writes its routed netlist and SPEF into build/flow,
# the workload simulates that netlist on the kit's cells, and the checkerboard runs the RTL through d_cosim
.PHONY: flow sequencer-cosim sequencer-netlist
SEQUENCER_FLOW := build/flow/refresh_sequencer
COSIM_VVP := build/cosim/refresh_sequencer.vvp

flow:
	flow/run.sh

sequencer-netlist: $(SEQUENCER_FLOW).spice

$(SEQUENCER_FLOW).spice: $(SEQUENCER_FLOW).v $(SEQUENCER_FLOW).spef benches/gate_netlist.py
	$(PYTHON) benches/gate_netlist.py $(SEQUENCER_FLOW).v $(SEQUENCER_FLOW).spef --out $@

$(SEQUENCER_FLOW).v $(SEQUENCER_FLOW).spef &: rtl/refresh_sequencer.sv flow/run.sh flow/config.mk flow/constraint.sdc \
		$(wildcard flow/*.tcl) flow/drc_pins.py
	flow/run.sh

sequencer-cosim: $(COSIM_VVP)

# the clock gate of the write data is the kit's own cell, from its functional Verilog
KIT_VERILOG = $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(COSIM_VVP): benches/sequencer_cosim.sv rtl/refresh_sequencer.sv
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_cosim -o $@ $^ \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
