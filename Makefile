# Quarail build and checks.
#   make channel   build everything, simulate the whole channel at the typical corner, print its figures
#   make model     compile the channel's Verilog-A model (build/model/quarail.osdi)
#   make trim-yield  the long trim-yield run on the model, outside CI (runs/trim_yield.md)
#   make recovery  overload recovery at the three corners, outside CI (figures for the datasheet)
#   make pickup    mains pickup before and after the step trim, 5 samples, outside CI (figures for the datasheet)
#   make logic     compile the trim register for Icarus (build/logic)
#   make flow      the trim register through the stock OpenROAD flow (build/flow)
#   make test      what CI runs: unit tests, the layout rule script, the wire loads against the assembled
#                  extraction, `signoff run` on each configuration in signoff/, then the pending list
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := qr_bias qr_input qr_step qr_fold qr_opamp qr_rf
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/lvs/quarail.spice
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlist layout extracted wire-loads macro-rc merge-spread layout-png rules channel crossings recovery model trim-yield logic flow plots test pytest signoff pending clean
all: netlist

# Python for the product code and its tests: a venv over the system's NumPy, with pinned packages.
setup: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(HOME)/.xschem
	touch $@

netlist: $(NETLISTS)

# xschem writes each leaf as a .subckt with its pins in schematic order. The netlists are build output.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# The whole macro in one netlist for its LVS: the leaves and the hand-written levels, estimated wire loads left out.
LEVELS := spice/qr_tia.spice spice/qr_channel.spice spice/quarail_open.spice spice/quarail.spice
build/lvs/quarail.spice: $(CELLS:%=build/xschem/%.spice) $(LEVELS) quarail/lvs_netlist.py
	@mkdir -p build/lvs
	python3 -m quarail.lvs_netlist $@ $(CELLS:%=build/xschem/%.spice) $(LEVELS)

# The drawn leaves: one Magic script each (layout/CELL.tcl), run in batch on the kit's technology. The .mag and
# GDS files are build output.
DRAWN := qr_input qr_step qr_bias qr_fold qr_opamp qr_rf
# The assembled macro: layout/quarail.tcl places the leaves just drawn, and writes the abstract beside the GDS.
MACRO := quarail
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Python with the klayout module: the resistor layers that Magic leaves out, and the pictures
PYTHON_EXE ?= python3
# Always redrawn (about a second a leaf), so a patched script is never hidden by an older GDS.
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@set -e; for c in $(DRAWN) $(MACRO); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$c.tcl build/layout >build/layout/$$c.magic.log 2>&1; \
	  test -s build/layout/$$c.gds || { echo "Magic wrote no GDS for $$c (see build/layout/$$c.magic.log)"; exit 1; }; \
	  $(PYTHON_EXE) layout/resistor_layers.py build/layout/$$c.gds >>build/layout/$$c.magic.log; \
	done

# Magic's flat extraction of each drawn leaf (one device a drawn unit, matched against the schematic), then
# each group of parallel units merged into one device of as many fingers, every capacitor kept. Sign-off
# simulates build/extracted/CELL_merged.spice (each cell's extracted key). Always made again from the GDS.
# Magic gives each poly resistor's body a node of its own, joined to the rest by capacitance only, and signoff
# ties each such node to ground through 1e15 Ohm (Rfloat); the merge keeps these ties, noiseless.
extracted: setup netlist layout
	@rm -rf build/extracted
	signoff extract layout/extract.toml $(DRAWN) $(MACRO) >build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@set -e; for c in $(DRAWN) $(MACRO); do $(PY) -m quarail.merge_units build/extracted/$$c.spice build/extracted/$${c}_merged.spice; done

# The levels' wire loads against the assembled macro's extraction (datasheet section 15): fails where an
# estimate is below the wiring that the layout shows.
wire-loads: setup extracted
	@set -o pipefail; $(PY) -m quarail.wire_loads build/extracted/quarail.spice build/lvs/quarail.spice build/extracted \
	  $(LEVELS) | tee build/extracted/wire_loads.txt

# The layout pictures in the datasheet, from the built GDS (committed).
layout-png: layout
	@set -e; for c in $(DRAWN) $(MACRO); do $(PYTHON_EXE) layout/png.py build/layout/$$c.gds doc/$${c}_layout.png; done

# LU.b and the wide-metal spacing rules on every drawn leaf and the assembled macro, by the project's own script:
# both counts 0 on each.
# It stands in for a signoff command bench, which must read $$SIGNOFF_NETLIST (see signoff/pending).
# Leaves drawn without N+ active outside NWell, where LU.b has nothing to measure.
NPLUS_FREE := qr_rf
rules: setup layout
	@set -e -o pipefail; for c in $(DRAWN) $(MACRO); do \
	  flag=$$(case " $(NPLUS_FREE) " in *" $$c "*) echo --nplus-free;; esac); \
	  $(PY) -m quarail.layout_rules build/layout/$$c.gds $$c $$flag | tee build/layout/$$c.rules; \
	  grep -qx 'lub_violations = 0' build/layout/$$c.rules || { echo "rules: LU.b violated in $$c"; exit 1; }; \
	  grep -qx 'wide_space_violations = 0' build/layout/$$c.rules || { echo "rules: wide-metal spacing violated in $$c"; exit 1; }; \
	done

# The main job: the whole channel, transistors, typical corner.
channel: setup netlist extracted logic
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/quarail.toml channel --corner typical

# Each block's shortest bench at the corner crossings, outside CI (results in doc/crossings.md).
CROSSINGS_JOBS ?= 4
crossings: setup netlist extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim closing/crossings.toml gm_sweep tia_loop overload noise trim -j $(CROSSINGS_JOBS) --out build/crossings/all
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim closing/crossings.toml tia_loop --at vid=-0.04,0.04 -j $(CROSSINGS_JOBS) --out build/crossings/tia_vid

# Mismatch spread of the input stage on the merged extraction and on Magic's, outside CI (doc/design.md).
MERGE_JOBS ?= 2
merge-spread: setup netlist extracted
	status=0; export PATH=$(CURDIR)/$(VENV)/bin:$$PATH; \
	signoff sim closing/extraction.toml input_match -j $(MERGE_JOBS) --out build/spread/merged || status=1; \
	signoff sim closing/extraction.toml input_match -j $(MERGE_JOBS) -D netlist=build/extracted/qr_input.spice \
	  --out build/spread/magic || status=1; exit $$status

# The macro bench on a resistance and capacitance extraction of the assembled macro, outside CI (datasheet
# section 15.1): what the supply and strap resistance moves.
macro-rc: setup netlist layout
	signoff sim closing/macro_rc.toml macro -j 2 --out build/macro_rc

# Overload recovery after an electrode pulled to each rail, outside CI: one corner at a time (build/recovery).
RECOVERY_CORNERS ?= typical slow_cold fast_hot
recovery: setup netlist extracted
	@set -e; for c in $(RECOVERY_CORNERS); do PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim closing/recovery.toml recovery --corner $$c -j 2 --out build/recovery/$$c; done

# Mains pickup through both hand-overs, before and after the step trim, outside CI: the production trim, then
# 50 Hz of common mode, in each of 5 mismatch samples at PICKUP_CORNER (build/pickup/CORNER).
PICKUP_CORNER ?= typical
PICKUP_JOBS ?= 2
pickup: setup netlist extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim closing/pickup.toml pickup --corner $(PICKUP_CORNER) --samples 5 \
	  -j $(PICKUP_JOBS) --out build/pickup/$(PICKUP_CORNER)

# The channel model, compiled for ngspice's OSDI. The model bench compiles its own copy into each run folder.
OPENVAF ?= openvaf
model: build/model/quarail.osdi
build/model/quarail.osdi: model/quarail.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Trim yield on the model, outside CI: the model bench at each point of model/trim_yield.toml (fits in
# build/trim_yield), then a seeded Monte Carlo of the production and exhaustive trims; the result, pass or
# fail, goes to runs/trim_yield.md. 15 model bench runs, about a minute of CPU each, SIGNOFF_JOBS at once.
TRIM_YIELD_PARTS ?= 1000
TRIM_YIELD_SEED ?= 2026
SIGNOFF_JOBS ?= 2
trim-yield: setup netlist extracted model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim model/trim_yield.toml model -j $(SIGNOFF_JOBS) --out build/trim_yield
	$(PY) model/trim_yield.py build/trim_yield/spec/model --parts $(TRIM_YIELD_PARTS) --seed $(TRIM_YIELD_SEED) \
	  --command "make trim-yield TRIM_YIELD_PARTS=$(TRIM_YIELD_PARTS) TRIM_YIELD_SEED=$(TRIM_YIELD_SEED) SIGNOFF_JOBS=$(SIGNOFF_JOBS)"

# The trim register compiled for Icarus: d_cosim in ngspice loads build/logic/quarail_trim_reg.vvp.
logic: build/logic/quarail_trim_reg.vvp
build/logic/quarail_trim_reg.vvp: rtl/quarail_trim_reg.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# The trim register through the kit's stock OpenROAD flow (build/flow); prints its slacks and violations.
flow:
	flow/run_flow.sh

# Datasheet curves (doc/*.png, committed) from the spec folder of a sign-off run, and the block diagram:
# make plots RUN=build/signoff/quarail/spec
RUN ?= build/signoff/quarail/spec
RUN_NAME ?= signoff run signoff/quarail.toml
plots: setup
	$(PY) -m pip install --quiet --disable-pip-version-check -r doc/requirements-plots.txt
	$(PY) doc/plots.py $(RUN) doc '$(RUN_NAME)'
	$(PY) doc/block_diagram.py doc/block_diagram.png

pytest: setup
	$(PY) -m pytest tests

signoff: setup netlist extracted logic model
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $$c; done

pending:
	@echo "== signoff/pending (open items: rows not yet met, parts not yet built)"; cat signoff/pending

test: pytest rules wire-loads signoff pending

clean:
	rm -rf build
