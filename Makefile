# anaswitch-hold: build, main job, tests.
#
#   make              netlist the leaf cells, run the function bench at typical, plot it
#   make check        what CI runs: netlists, layouts, extraction, unit tests, the model in Icarus and Verilator, then `signoff run` on each configuration
#   make sim BENCH=settle CORNER=typical    one bench at one corner, while designing
#   make schematic-view BENCH=.. CORNER=..  the same with every leaf and the top from their schematics
#   make crossings    block benches, settle and sfdr at the crossings (outside CI); make -j2 runs two at once
#   make layout       the five leaves' GDS from layout/CELL.tcl (Magic), then both macros' GDS and LEF (the channel's, the pair's), under build/layout/
#   make layout-png   docs/CELL_layout.png and both macros' docs/MACRO_layout.png from those GDS (KLayout's Python module)
#   make extract      the leaves' own extraction (fingers merged), each macro's top cell over them, the wells' diode sizes, under build/extracted_own/
#   make model-test   the real-number model in Icarus and in Verilator on one short record, compared
#   make model-params model/params/typical.txt refitted from the model bench's block runs at typical
#   make logic        the burst sequencer's Icarus bench and reset test (benches/logic/run.sh), under build/logic/
#   make logic-png    docs/thctl_burst.png: two bursts of the logic bench, thctl and the model's outputs
#   make flow         rtl/thctl.sv through the kit's stock OpenROAD flow and its slow and fast STA (flow/run.sh), under build/flow/

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := phasegen phasegen_ti bootswitch th_core bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/anaswitch_hold.toml
PYTHON   ?= python3
# the Python that has KLayout's module (the layout plot)
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VENV     := build/venv
BENCH    ?= function
CORNER   ?= typical

.PHONY: all netlist layout layout-png extract function sim schematic-view test check crossings flow clean model-test model-params model-plots
all: function

netlist: $(NETLISTS)

# Leaf cells: xschem netlists each schematic as a .subckt with its pins in the order drawn.
# HOME may be empty (CI): xschem needs $HOME/.xschem; 'undo_type memory' lets runs start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line"; exit 1)

# The drawn cells: Magic runs layout/CELL.tcl (the kit's device generators and via procedures, through layout/draw.tcl)
# from the project's root and writes build/layout/CELL.gds. signoff builds nothing, so `check`
# makes them first; a script that stops half-way leaves no GDS behind.
# Magic writes the kit's rppd without its EXTBlock (111/0), which the kit's DRC deck and Magic's
# own reading of the GDS need: for the cells in EXTBLOCK (CELL:number of rppd cells) the rule adds
# it over each rppd's pSD (scripts/add_extblock.py, every other record kept byte for byte),
# or removes the GDS.
LAYOUTS  := th_core bias bootswitch phasegen phasegen_ti
EXTBLOCK := phasegen:1
layout: $(LAYOUTS:%=build/layout/%.gds)
$(foreach e,$(EXTBLOCK),build/layout/$(firstword $(subst :, ,$(e))).gds): scripts/add_extblock.py
# the phase generators' gate columns: one drawing procedure (layout/gates.tcl) that both scripts source
build/layout/phasegen.gds build/layout/phasegen_ti.gds: layout/gates.tcl

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@grep '^$*: Magic DRC' build/layout/$*.log || true
	@test -s $@ || (cat build/layout/$*.log; echo "$< wrote no GDS"; exit 1)
	$(foreach e,$(filter $*:%,$(EXTBLOCK)),$(PYTHON) scripts/add_extblock.py $@ $(lastword $(subst :, ,$(e))) || (rm -f $@; exit 1))

# The project's own extraction, which every bench simulates (signoff/*.toml: extracted = ...):
# Magic runs layout/extract.tcl on build/layout/CELL.gds with signoff's own extraction commands
# (flat, capacitance only, cthresh 0) and the schematic's port order, then
# scripts/merge_fingers.py makes each transistor's parallel fingers one device with m = N,
# keeping each net's junction area and perimeter. The result must have the schematic's .subckt
# line. build/extracted_own/CELL/ keeps Magic's files and its per-finger netlist.
EXTRACTED := $(LAYOUTS:%=build/extracted_own/%.spice)
extract: $(EXTRACTED)

build/extracted_own/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.tcl scripts/merge_fingers.py
	@mkdir -p $(@D)
	rm -f $@ build/extracted_own/$*/$*.fingers.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/extracted_own/$*.log 2>&1
	@test -s build/extracted_own/$*/$*.fingers.spice || (cat build/extracted_own/$*.log; \
	  echo "layout/extract.tcl wrote no netlist of $*"; exit 1)
	$(PYTHON) scripts/merge_fingers.py build/extracted_own/$*/$*.fingers.spice $@
	@a=$$(awk 'tolower($$1)==".subckt" {$$1=$$1; print; exit}' $@); \
	  b=$$(awk 'tolower($$1)==".subckt" {$$1=$$1; print; exit}' build/xschem/$*.spice); \
	  test "$$a" = "$$b" || (echo "$@: '$$a' is not the schematic's '$$b'"; rm -f $@; exit 1)

# ---- the macros: the channel's (anaswitch_hold) and the interleaved pair's (anaswitch_hold_ti) ------
# Each is a short Magic script with no router, layout/MACRO.tcl, over the drawn leaves (both place
# their channels with layout/channel.tcl). `make layout` draws it after its leaves:
# build/layout/MACRO.gds (the leaves inside, unchanged) and its LEF (Magic's `lef write -hide`).
# `make extract` adds:
#   build/extracted_own/MACRO_top.spice  the level above the leaves that the benches simulate
#                                        (benches/dut.inc for the channel): the macro's top cell
#                                        extracted by Magic with the leaves as instances
#                                        (layout/extract_top.tcl), made a netlist with the well
#                                        diodes by scripts/top_netlist.py (each WELLS_MACRO entry
#                                        INSTANCE:PORT:LEAF hangs the kit's n-well diode on that
#                                        port, sized from the leaf's drawn well, scripts/well_area.py)
#   build/extracted_own/MACRO.spice      that level and the leaves' own extractions in one file: the
#                                        macro's extraction in its analog configuration
#   build/lvs/MACRO.spice                the macro's lvs schematic: the hand-written top's
#                                        connectivity (spice/MACRO.spice less its wiring estimates,
#                                        well diodes and includes) over the leaves' schematic netlists
# and, for the block benches, build/extracted_own/wells.spice: .params of the kit's n-well diode on
# each floating well (th_core's WP and WN, bootswitch's TOP), sized from the drawn wells.
MACRO_LEAVES := th_core bootswitch phasegen bias
WELLS_anaswitch_hold := xcore:WP:th_core xcore:WN:th_core xswp:TOP:bootswitch xswn:TOP:bootswitch
PAIR_LEAVES  := th_core bootswitch phasegen_ti bias
WELLS_anaswitch_hold_ti := $(foreach c,A B,xcore_$(c):WP:th_core xcore_$(c):WN:th_core \
                           xswp_$(c):TOP:bootswitch xswn_$(c):TOP:bootswitch)

define MACRO
layout: build/layout/$(1).gds
extract: build/extracted_own/$(1)_top.spice build/extracted_own/$(1).spice build/lvs/$(1).spice

build/layout/$(1).gds: layout/$(1).tcl layout/channel.tcl layout/draw.tcl $(2:%=build/layout/%.gds)
	@mkdir -p $$(@D)
	rm -f $$@ build/layout/$(1).lef
	magic -dnull -noconsole -rcfile $$(MAGICRC) $$< </dev/null >build/layout/$(1).log 2>&1
	@grep '^$(1): ' build/layout/$(1).log || true
	@test -s $$@ -a -s build/layout/$(1).lef || (cat build/layout/$(1).log; \
	  echo "$$< wrote no GDS or LEF"; rm -f $$@; exit 1)

build/extracted_own/$(1)/$(1).ext: build/layout/$(1).gds layout/extract_top.tcl
	@mkdir -p build/extracted_own
	TOP=$(1) LEAVES="$(2)" magic -dnull -noconsole -rcfile $$(MAGICRC) layout/extract_top.tcl </dev/null \
	  >build/extracted_own/$(1).log 2>&1
	@test -s $$@ || (cat build/extracted_own/$(1).log; echo "layout/extract_top.tcl wrote no $$@"; exit 1)

build/extracted_own/$(1)_top.spice: build/extracted_own/$(1)/$(1).ext spice/$(1).spice \
    scripts/top_netlist.py scripts/well_area.py $(2:%=build/xschem/%.spice) $(2:%=build/layout/%.gds)
	set -e; wells=""; for t in $$(WELLS_$(1)); do \
	    inst=$$$${t%%:*}; rest=$$$${t#*:}; port=$$$${rest%%:*}; leaf=$$$${rest#*:}; \
	    a=$$$$($$(PYTHON) scripts/well_area.py build/layout/$$$$leaf.gds $$$$port | \
	        awk -v n=$$$$port '$$$$1==n {print $$$$2 "," $$$$3}'); \
	    test -n "$$$$a" || { echo "no well $$$$port in build/layout/$$$$leaf.gds"; exit 1; }; \
	    wells="$$$$wells --well $$$$inst.$$$$port=$$$$a"; done; \
	  $$(PYTHON) scripts/top_netlist.py $$< spice/$(1).spice $$@ \
	    $(foreach c,$(2),--leaf $(c)=build/xschem/$(c).spice) $$$$wells

build/extracted_own/$(1).spice: build/extracted_own/$(1)_top.spice $(2:%=build/extracted_own/%.spice)
	{ echo "* $(1), the drawn macro: its top level and its leaves, each the project's own"; \
	  echo "* extraction (generated by make extract; do not edit)"; cat $$^; } >$$@

build/lvs/$(1).spice: spice/$(1).spice $(2:%=build/xschem/%.spice)
	@mkdir -p $$(@D)
	{ echo "* $(1)'s lvs schematic: the hand-written top's connectivity (its wiring estimates,"; \
	  echo "* well diodes and includes left out: the layout holds the wiring and the wells) and the"; \
	  echo "* leaves' schematics (generated by make extract; do not edit)"; \
	  grep -v -i -E '^[[:space:]]*(x[^[:space:]]*[[:space:]].*[[:space:]](cparasitic|ddnwpsub)([[:space:]]|$$$$)|\.include)' $$<; \
	  cat $(2:%=build/xschem/%.spice); } >$$@
	@! grep -v '^\*' $$@ | grep -q -i -E 'cparasitic|ddnwpsub' || (echo "$$@ still holds an estimate or a diode"; rm -f $$@; exit 1)
endef
$(eval $(call MACRO,anaswitch_hold,$(MACRO_LEAVES)))
$(eval $(call MACRO,anaswitch_hold_ti,$(PAIR_LEAVES)))

extract: build/extracted_own/wells.spice
build/extracted_own/wells.spice: build/layout/th_core.gds build/layout/bootswitch.gds scripts/well_area.py
	@mkdir -p $(@D)
	{ echo "* The kit's n-well diode sizes of the drawn floating wells (ddnwpsub w, l): generated by"; \
	  echo "* make extract with scripts/well_area.py from the GDS; do not edit."; \
	  $(PYTHON) scripts/well_area.py --params build/layout/th_core.gds WP=wp WN=wn && \
	  $(PYTHON) scripts/well_area.py --params build/layout/bootswitch.gds TOP=top; } >$@.tmp \
	  || (rm -f $@.tmp; exit 1)
	mv $@.tmp $@

# The layout plots of the datasheet (committed; scripts/plot_layout.py made them).
layout-png: $(LAYOUTS:%=docs/%_layout.png) docs/anaswitch_hold_layout.png docs/anaswitch_hold_ti_layout.png

docs/%_layout.png: build/layout/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@ 1000

# The main job: the whole IP at typical, held samples against the input, and a plot.
FUNC_RUN := build/signoff/anaswitch_hold.sim.function/spec/function/typical
function: netlist layout extract $(VENV)/bin/python
	signoff sim $(CONFIG) function --corner typical
	$(VENV)/bin/python scripts/plot_function.py $(FUNC_RUN)/function_samples.txt build/function_typical.png

# The plots need matplotlib (requirements.txt), in a virtual environment of the build.
$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

sim: netlist layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The schematic view (outside CI): a bench at a corner with every leaf from its schematic
# (--schematic) and, above them, the hand-written top with its wiring estimates
# (spice/anaswitch_hold.spice) in place of the drawn macro's extracted top: the bench runs in a copy
# of the project, build/schematic_view/, whose benches/dut.inc names the hand-written top.
#   make schematic-view BENCH=settle CORNER=typical
# (the pair's benches: make schematic-view SV_CONFIG=signoff/anaswitch_hold_ti.toml BENCH=pair_settle ...)
SV_CONFIG ?= $(CONFIG)
schematic-view: netlist layout extract
	rm -rf build/schematic_view
	mkdir -p build/schematic_view/build
	git ls-files | tar -cf - -T - | tar -xf - -C build/schematic_view
	cp -r build/xschem build/layout build/extracted_own build/schematic_view/build/
	sed -i 's|^\.include \$$ROOT/build/extracted_own/anaswitch_hold_top\.spice$$|.include $$ROOT/spice/anaswitch_hold.spice|' \
	  build/schematic_view/benches/dut.inc
	grep -q '^\.include \$$ROOT/spice/anaswitch_hold\.spice$$' build/schematic_view/benches/dut.inc
	sed -i 's|^\.include \$$ROOT/build/extracted_own/anaswitch_hold_ti_top\.spice$$|.include $$ROOT/spice/anaswitch_hold_ti.spice|' \
	  build/schematic_view/benches/pair.inc
	grep -q '^\.include \$$ROOT/spice/anaswitch_hold_ti\.spice$$' build/schematic_view/benches/pair.inc
	cd build/schematic_view && signoff sim $(SV_CONFIG) $(BENCH) --corner $(CORNER) --schematic

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# What .ci/run calls (signoff builds nothing: the GDS and the own extraction are made first).
# Two kinds of configuration, told apart by a `kind = "analog"` line of their own: the drawn
# blocks' own ones (bias, bootswitch, macro, macro_ti, phasegen, phasegen_ti, th_core: a few block
# runs each) and the others, of kind models (signoff/anaswitch_hold.toml, whose locked limits file
# sets its kind, and the pair's signoff/anaswitch_hold_ti.toml). signoff runs a configuration's
# rows first, all cores busy, then its faults, which leave most cores idle. So the first models
# configuration (by name: the channel's) runs alone until it has made its faults folder
# (build/signoff/NAME/faults) or has ended; then the other models configurations start, and beside
# them the analog ones, one after another. Each configuration writes its own build/signoff/NAME/
# and its output to build/check/NAME.log, printed in turn at the end with its wall time. Any
# configuration that fails fails the check.
check: netlist layout extract test model-test
	@mkdir -p build/check; rm -f build/check/*.log; rc=0; pids=; \
	run() { n=$$(basename $$1 .toml); t0=$$(date +%s); r=0; \
	  signoff run $$1 >build/check/$$n.log 2>&1 || r=1; \
	  echo "== $$1: $$(( $$(date +%s) - t0 )) s, exit $$r" >>build/check/$$n.log; return $$r; }; \
	models=$$(grep -L '^kind = "analog"' signoff/*.toml | grep -v '\.limits\.toml$$'); \
	analog=$$(grep -l '^kind = "analog"' signoff/*.toml); \
	test -n "$$models" || { echo "no models configuration in signoff/"; exit 1; }; \
	first=$$(echo $$models | cut -d' ' -f1); rest=$$(echo $$models | cut -s -d' ' -f2-); \
	for c in $$models; do rm -rf build/signoff/$$(basename $$c .toml); done; \
	run $$first & p=$$!; pids="$$p"; \
	while kill -0 $$p 2>/dev/null && [ ! -d build/signoff/$$(basename $$first .toml)/faults ]; do sleep 5; done; \
	for c in $$rest; do run $$c & pids="$$pids $$!"; done; \
	for c in $$analog; do run $$c || rc=1; done; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; cat build/check/$$(basename $$c .toml).log; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$rc

# The crossings, outside CI (the architecture, section 6): corners of their own in
# crossings/anaswitch_hold.crossings.toml, which sets each crossing's MOS corner apart from its
# resistor and capacitor corners (ss_hot, ff_hot_low, ff_cold, and ss_bcs, ff_wcs: MOS against the
# opposite res/cap corner). Each bench below runs once at each crossing, one ngspice thread a run;
# blk_th_core_devices probes devices by name, so it always takes the schematic. A run that fails
# is recorded as failed and the others go on; build/crossings/summary.md is the table.
CROSS_CONFIG   := crossings/anaswitch_hold.crossings.toml
# the crossings' names: the only name keys of that file are its [[corner]] entries
CROSS_CORNERS  := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(CROSS_CONFIG))
CROSS_BENCHES  := blk_phasegen blk_phasegen_ti blk_bootswitch blk_th_core blk_th_core_devices settle sfdr
CROSS_RUNS     := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b)/$(c).rc))

crossings: netlist layout extract
	rm -rf build/crossings
	$(MAKE) build/crossings/summary.md

build/crossings/summary.md: $(CROSS_RUNS) scripts/crossings_summary.py
	$(PYTHON) scripts/crossings_summary.py $(CROSS_CONFIG) build/crossings $(CROSS_BENCHES) >$@
	cat $@

# build/crossings/BENCH/CROSSING.rc holds the exit status, .log the output, .seconds the wall
# time of the run (whole seconds, from date), BENCH/CROSSING/ the run. The status is written last.
build/crossings/%.rc:
	@mkdir -p $(@D)
	@echo "== $(*D) at $(*F)"
	@t0=$$(date +%s); \
	  signoff sim $(CROSS_CONFIG) $(*D) --corner $(*F) --samples 0 -j 1 $(if $(filter \
	  blk_th_core_devices,$(*D)),--schematic) --out build/crossings/$* >build/crossings/$*.log 2>&1; \
	  rc=$$?; echo $$(( $$(date +%s) - t0 )) >build/crossings/$*.seconds; echo $$rc >$@

# The real-number model (model/anaswitch_hold.sv). Its parameters come from the block runs of the
# model bench (model/bench.py, model/fit.py); model/params/typical.txt is that bench's file at
# typical, committed for the logic bench. MODEL_JOBS (at most 3) sets the bench's ngspice runs at once.
MODEL_RUN := build/signoff/anaswitch_hold.sim.model/spec/model/typical
model-test:
	$(PYTHON) model/modeltest.py build/model-test model/params/typical.txt

model-params: netlist layout extract
	signoff sim $(CONFIG) model --corner typical
	cp $(MODEL_RUN)/model_params.txt model/params/typical.txt

# The burst sequencer rtl/thctl.sv: its self-checking bench around the model and its reset test,
# the same command as the logic bench of signoff/anaswitch_hold.toml.
.PHONY: logic logic-png
logic:
	sh benches/logic/run.sh

# the datasheet's plot of two bursts: the logic bench once more with +trace (50 ps samples)
logic-png: logic $(VENV)/bin/python
	vvp -n build/logic/thctl_tb.vvp +params=model/params/typical.txt +noise=0 +seed=1 \
	  +trace=build/logic/trace.txt >build/logic/trace.log
	$(VENV)/bin/python scripts/plot_logic.py build/logic/trace.txt docs/thctl_burst.png

# The burst sequencer through OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2): synthesis to
# route and final under build/flow/, then static timing at the slow and at the fast corner; prints
# route_violations, the slacks and strobe_skew_ns. signoff runs the same script as the bench 'flow'.
flow:
	sh flow/run.sh

# The datasheet's model plots (build/model_spectrum.png, build/model_settling.png) from a run of the
# model bench at typical (signoff sim ... model --corner typical, or make model-params)
model-plots: $(VENV)/bin/python
	$(VENV)/bin/python model/plot_model.py $(MODEL_RUN) build

clean:
	rm -rf build
