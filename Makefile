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

LAYOUT_DIR := build/layout
LVS_DIR := build/lvs
PEX_DIR := build/pex

.PHONY: netlist sim check test clean layout lvs-schematic pex extract crossings settle osdi rows port model records edges large-signal plots band wired

netlist: $(NETLISTS)

# The core from the kit's PCells, placed and wired in Magic
layout: $(LAYOUT_DIR)/gablo_core.gds $(LVS_DIR)/gablo_core.spice

$(LAYOUT_DIR)/gablo_core.gds: $(NETLISTS) layout/devices.py $(wildcard layout/*.tcl)
	@mkdir -p $(LAYOUT_DIR)
	$$PYTHON_EXE layout/devices.py
	magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/gablo_core.tcl </dev/null >$(LAYOUT_DIR)/magic.log 2>&1 || \
		{ tail -20 $(LAYOUT_DIR)/magic.log; exit 1; }
	@grep -q '^layout done' $(LAYOUT_DIR)/magic.log || \
		{ tail -20 $(LAYOUT_DIR)/magic.log; echo "magic did not finish the layout"; exit 1; }

# LVS schematic: the core's subckt over its leaves, with the .subckt and .ends
# lines that xschem comments out restored
lvs-schematic: $(LVS_DIR)/gablo_core.spice

$(LVS_DIR)/gablo_core.spice: spice/gablo_core.spice $(NETLISTS)
	@mkdir -p $(LVS_DIR)
	{ cat spice/gablo_core.spice; \
	  for netlist in $(NETLISTS); do \
		sed -e 's/^\*\*\(\.subckt\|\.ends\)/\1/' -e '/^\.end$$/d' $$netlist; \
	  done; } >$@

# Magic's C-only extraction, through signoff, with the parallel fingers of
# each MOS merged into one device as in the schematic. This is the netlist
# that both configurations simulate.
pex: $(PEX_DIR)/gablo_core.spice

$(PEX_DIR)/gablo_core.spice: $(LAYOUT_DIR)/gablo_core.gds $(LVS_DIR)/gablo_core.spice \
		layout/merge_fingers.tcl tcl/gablo/fingers.tcl
	@mkdir -p $(PEX_DIR)
	signoff extract -D pex= signoff/gablo_core.toml gablo_core
	tclsh layout/merge_fingers.tcl build/extracted/gablo_core.spice $@

# The behavioural model, compiled for ngspice
osdi: build/model/gablo.osdi

build/model/gablo.osdi: model/gablo.va
	@mkdir -p build/model
	openvaf $< -o $@

# Every bench on the extracted core at each of its rows' corners
extract: netlist pex osdi
	signoff sim signoff/gablo.toml conv lo s11 noise hop leak iip3 model --out build/extract

# The shortest benches at the crossings of the corners, and conversion at
# both band edges, on the extracted core
crossings: netlist pex osdi
	signoff sim benches/records.toml lo conv conv_7g8 conv_8g8 s11 noise \
		--corner ss_hot,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/crossings

# The LO over 300 ns at the trimmed point, at each corner
settle: netlist pex osdi
	signoff sim benches/records.toml settle --corner typical,slow,fast --out build/settle

# Tuning sweep at each corner on the extracted core, its curves alone into
# model/gablo_corners.lib for the model and noise benches to read, then the
# full fit, each corner's agreement with the transistors, and the curves
# against a second sweep halfway between their points. Block runs left
# from an earlier run are removed first, or the partial fit would put their
# parameters beside the new tuning. Two simulations at a time, as the
# machine is shared.
MODEL_DIR := build/model

model: netlist pex osdi
	signoff sim -j 2 benches/records.toml tuning --corner typical,slow,fast --out $(MODEL_DIR)/tuning
	signoff sim -j 2 benches/records.toml tuning_between --corner typical,slow,fast --out $(MODEL_DIR)/between
	rm -rf $(MODEL_DIR)/check
	tclsh model/fit.tcl -tuning $(MODEL_DIR)/tuning -check $(MODEL_DIR)/check \
		-lib model/gablo_corners.lib -records doc/records/tuning.csv -partial
	signoff sim -j 2 signoff/gablo.toml model noise --corner typical,slow,fast --out $(MODEL_DIR)/check
	tclsh model/fit.tcl -tuning $(MODEL_DIR)/tuning -check $(MODEL_DIR)/check \
		-lib model/gablo_corners.lib -records doc/records/tuning.csv
	tclsh model/fit.tcl -agreement -check $(MODEL_DIR)/check
	tclsh model/fit.tcl -between $(MODEL_DIR)/between -tuning $(MODEL_DIR)/tuning
	tclsh tools/model_check.tcl $(MODEL_DIR)/check \
		"make model at commit $$(git rev-parse --short HEAD), extracted core"

# The stack at one corner on the schematic: trim, conversion and start-up.
# TEMP and VDD override the corner's own.
sim: netlist
	CORNER=$(CORNER) TEMP=$(TEMP) VDD=$(VDD) tclsh benches/conv.tcl

test:
	tclsh tests/all.tcl

# Netlists, every signoff configuration, the open items, then the Tcl tests,
# whose totals line closes the output
check: netlist pex osdi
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

# The rows record from a signoff run's values, for example
# make rows VALUES=build/signoff/gablo/spec/values.csv RUN="CI at commit 63379a1, extracted core"
rows:
	@test -n "$(VALUES)" && test -n "$(RUN)" || \
		{ echo 'usage: make rows VALUES=path/spec/values.csv RUN="run description"'; exit 2; }
	tclsh tools/rows.tcl -values $(VALUES) -run "$(RUN)"

# What changed from the published design, with its figures beside ours
port: $(NETLISTS)
	@tclsh tools/port.tcl

# S11 from 7.0 to 9.6 GHz and the start-up envelope on the extracted core at
# each corner, written to doc/records with the commit that they ran at
records: netlist pex osdi
	tclsh tools/records.tcl run build/records doc/records

# Conversion at 7.8 and 8.8 GHz at the three corners and four crossings.
# A run that stops in its trim is recorded as failed, with its reason.
edges: netlist pex
	tclsh tools/records.tcl run_edges build/edges doc/records

# The LO at the band's ends (typical and ff_wcs) and conv at typical on
# Magic's resistance extraction, as extracted and with every wiring resistor
# at 1 mohm, and the LO again on the merged C-only netlist, into
# doc/records/wired.*. About 6 simulations at a time for up to an hour.
wired: netlist pex osdi
	tclsh tools/records.tcl run_wired build/wired doc/records

# Gain and LO against the level of the 8.3 GHz tone at typical, on the
# extracted core and on the model
large-signal: netlist pex osdi
	tclsh tools/records.tcl run_levels build/large_signal doc/records

# The datasheet's plots from doc/records. A missing record fails the target,
# and PLOTS can name fewer (plot_s11 plot_startup).
PLOTS ?=
plots:
	tclsh tools/plots.tcl doc/records doc $(PLOTS)

# The model's band, tuning, two-tone and blocker sweeps into doc/records,
# each checked against the extracted core. CHECKS=reuse takes the extracted
# runs of the last make band from build/band/check.
CHECKS ?= run

band: osdi pex
	tclsh tools/band.tcl -checks $(CHECKS)

clean:
	rm -rf build
