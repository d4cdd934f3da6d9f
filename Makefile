SIGNOFF ?= signoff
TCLSH ?= tclsh
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := build/signoff

.PHONY: all sim unit netlist test bits bit90-corners band-schematic bridge crossings clean

all: unit

unit:
	$(TCLSH) tests/all.tcl

sim:
	$(SIGNOFF) sim signoff/nisku.toml chain --corner tt
	$(TCLSH) tcl/state_table.tcl $(RUNS)/nisku.sim.chain/spec/chain/tt

# each bit alone at 12 GHz, both states
bits:
	$(SIGNOFF) sim signoff/nisku.toml bits --corner tt
	$(SIGNOFF) sim signoff/nisku.toml bits --corner ss_hot

bit90-corners:
	for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim signoff/nisku.toml bit90 --samples 0 --corner $$corner || exit 1; \
	done

# the band rows on the schematic cores, which signoff run judges on the extracted ones
band-schematic:
	for corner in tt ss_hot ss_cold ff_cold; do \
	    $(SIGNOFF) sim signoff/nisku.toml bit90 --schematic --samples 0 --corner $$corner || exit 1; \
	done

netlist:
	$(TCLSH) tcl/check_netlist.tcl

# kind models does not check that every corner ran, so the values are counted here
test: unit netlist
	status=0; \
	for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	$(TCLSH) tcl/check_corners.tcl signoff/nisku.limits.toml $(RUNS)/nisku/spec/values.csv signoff/pending || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# delayed state of the 90 degree bit against its off resonator path
bridge:
	for corner in tt ff_cold; do \
	    $(SIGNOFF) sim signoff/nisku.toml bridge --corner $$corner || exit 1; \
	done

# once before the corners are closed, outside CI
crossings:
	$(TCLSH) tcl/crossings.tcl
