# anaswitch-hold: build, main job, tests.
#
#   make              netlist the leaf cells, run the function bench at typical, plot it
#   make check        what CI runs: netlists, unit tests, then `signoff run` on each configuration
#   make sim BENCH=settle CORNER=typical    one bench at one corner, while designing
#   make crossings    the block benches at the specification's crossings (outside CI)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := phasegen bootswitch th_core bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/anaswitch_hold.toml
PYTHON   ?= python3
VENV     := build/venv
BENCH    ?= function
CORNER   ?= typical

.PHONY: all netlist function sim test check crossings clean
all: function

netlist: $(NETLISTS)

# Leaf cells: xschem netlists each schematic as a .subckt with its pins in the order drawn.
# HOME may be empty (CI): xschem needs $HOME/.xschem; 'undo_type memory' lets runs start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) $< >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no .subckt line"; exit 1)

# The main job: the whole IP at typical, held samples against the input, and a plot.
FUNC_RUN := build/signoff/anaswitch_hold.sim.function/spec/function/typical
function: netlist $(VENV)/bin/python
	signoff sim $(CONFIG) function --corner typical
	$(VENV)/bin/python scripts/plot_function.py $(FUNC_RUN)/function_samples.txt build/function_typical.png

# The plots need matplotlib (requirements.txt), in a virtual environment of the build.
$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt

sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# What .ci/run calls.
check: netlist test
	@rc=0; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; cat signoff/pending; exit $$rc

# The specification's crossings, outside CI: slow and hot (ss, 1.08 V, 100 C), fast and hot at low
# supply (ff, 1.08 V, 100 C), fast and cold (ff, 1.32 V, 0 C), each block bench once. The crossing
# of MOS against the opposite res/cap corner is not here: a corner's passives can't be set apart.
CROSSINGS := "slow_cold --at temp=100" "fast_hot --at vdd=1.08" "fast_hot --at temp=0"
crossings: netlist
	@for b in blk_phasegen blk_bootswitch blk_th_core; do \
	  for c in $(CROSSINGS); do echo "== $$b $$c"; signoff sim $(CONFIG) $$b --corner $$c || exit 1; done; done

clean:
	rm -rf build
