CELLS := gablo_gm gablo_bleed gablo_quad gablo_vco gablo_ifbuf

XSCHEM ?= xschem
NETLIST_DIR := build/netlist

# Every run needs its own undo_type, or runs started in the same second can
# collide on the shared undo folder.
XSCHEM_FLAGS := --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

CORNER ?= typical
TEMP ?=
VDD ?=
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: netlist sim check test clean

netlist: $(NETLISTS)

# The stack at one corner on the schematic: trim, conversion and start-up.
# TEMP and VDD override the corner's own.
sim: netlist
	CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) tclsh benches/conv.tcl

test:
	tclsh tests/all.tcl

# Netlists, every signoff configuration, the open items, then the Tcl tests,
# whose totals line closes the output
check: netlist
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

# The exit status of xschem is not a reliable verdict (it can exit 1 with no
# netlist when HOME has no .xschem folder), so the run is judged by its output.
# The netlist must hold the cell's subckt with at least one device in it.
$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p $$HOME/.xschem $(NETLIST_DIR)
	@rm -f $@
	$(XSCHEM) $(XSCHEM_FLAGS) -o $(NETLIST_DIR) -N $*.spice $< </dev/null >$(NETLIST_DIR)/$*.log 2>&1 || \
		echo "xschem exited with status $$? on $*"
	@test -s $@ && awk -v cell=$* ' \
		/^\**\.subckt / { inside = ($$2 == cell); found = found || inside } \
		inside && /^[A-Za-z]/ { devices++ } \
		inside && /^\**\.ends/ { ended = 1 } \
		END { exit !(found && devices && ended) }' $@ || \
		{ echo "netlist of $* is missing or empty, see $(NETLIST_DIR)/$*.log"; rm -f $@; exit 1; }

clean:
	rm -rf build
