SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORES := bit180_core bit90_core bit45_core bit22_core bit11_core driver

.PHONY: all sim unit netlist test bits bit90-corners band-schematic cores-schematic bridge crossings clean layout layout-png sweep touchstone plots order p1db-states

all: unit

unit:
	$(TCLSH) tests/all.tcl

# every leaf of signoff/nisku.toml is simulated from its extraction, so the GDS comes first
sim: layout
	$(SIGNOFF) sim signoff/nisku.toml chain --corner tt
	$(TCLSH) scripts/state_table.tcl $(RUNS)/nisku.sim.chain/spec/chain/tt

# each bit alone at 12 GHz, both states
bits: layout
	$(SIGNOFF) sim signoff/nisku.toml bits --corner tt
	$(SIGNOFF) sim signoff/nisku.toml bits --corner ss_hot

bit90-corners: layout
	for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim signoff/nisku.toml bit90 --samples 0 --corner $$corner || exit 1; \
	done

# the band rows on the schematic cores, which signoff run judges on the extracted ones
band-schematic:
	for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim signoff/nisku.toml bit90 --schematic --samples 0 --at schematic_cores=1 --corner $$corner || exit 1; \
	done

# each drawn core's step on its schematic with the level's wire loads, beside the extraction of make test
cores-schematic:
	$(SIGNOFF) sim signoff/cores.toml cores --schematic --at schematic_cores=1 --corner tt,ss_hot,ss_cold,ff_cold

netlist:
	$(TCLSH) scripts/check_netlist.tcl

# kind models does not check that every corner ran, so the values are counted here
test: layout unit netlist
	status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	$(TCLSH) scripts/check_corners.tcl signoff/nisku.limits.toml $(RUNS)/nisku/spec/values.csv signoff/pending || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

layout: $(CORES:%=build/gds/%.gds)

# load would pick up stale .mag files of the cells, so every build starts from an empty folder
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/rhigh_layers.py
	rm -rf build/magic/$*
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	$(PYTHON_EXE) layout/rhigh_layers.py build/magic/$*/$*.gds $@

layout-png: layout
	for core in $(CORES); do \
	    $(PYTHON_EXE) layout/png.py build/gds/$$core.gds doc/$$core.png || exit 1; \
	done

# delayed state of the 90 degree bit against its off resonator path
bridge: layout
	for corner in tt ff_cold; do \
	    $(SIGNOFF) sim signoff/nisku.toml bridge --corner $$corner || exit 1; \
	done

# once before the corners are closed, outside CI
crossings: layout
	$(TCLSH) scripts/crossings.tcl

# the whole chain over the band at each corner's trim codes, beside the model, outside CI
sweep: layout
	$(TCLSH) scripts/sweep.tcl

# every chain order on the model, the bits of the tree at the four corners beside ideal networks
order: layout
	rm -rf build/order
	$(SIGNOFF) sim signoff/nisku.toml model --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/order/runs
	$(TCLSH) scripts/order_study.tcl build/order/runs

# input P1dB at tt of state 0, state 31 and the state whose off switches swing most, and of state 0
# on the schematic cores, outside CI
p1db-states: layout
	$(TCLSH) scripts/p1db_states.tcl

# one .s2p a state and corner from that sweep
touchstone:
	$(TCLSH) scripts/touchstone_files.tcl

# datasheet curves from make test and make sweep, and one schematic model run at tt
plots:
	rm -rf build/plots/model_schematic
	$(SIGNOFF) sim signoff/nisku.toml model --corner tt --schematic --samples 0 --at schematic_cores=1 --out build/plots/model_schematic
	$(TCLSH) scripts/plot_data.tcl
	for plot in phases losses bit90 mismatch bit_errors; do gnuplot plots/$$plot.gp || exit 1; done
