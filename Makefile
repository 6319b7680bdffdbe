# datring build, benches and tests
CELLS := cgm_bias vi_stage ring_stage phase_buffer tap_buffer tspc_div2 div678 pfd charge_pump cp_buffer loop_filter
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

NETLISTS := $(CELLS:%=build/xschem/%.spice)
OSDI := build/model/ring_osc.osdi
COSIM := build/cosim/datring_ctrl_cosim.so
RTL := rtl/datring_ctrl.sv rtl/datring_ctrl_table.svh rtl/datring_ctrl_cosim.sv

.PHONY: all setup netlists model cosim test yardstick lock slice power characterise crossings size tables tuning-plot phase-noise-plot signoff pending compare-netlists clean

all: setup netlists model cosim

# Python packages the benches and tests import
setup:
	@$(PYTHON) -c "import numpy, matplotlib, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib pytest

netlists: $(NETLISTS)

# xschem can exit non-zero on a good netlist and zero on a broken one, so we judge the file
build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem --tcl 'set undo_type memory' $< || true
	@test -s $@ || { echo "no netlist for $<"; exit 1; }
	@! grep -n "IS MISSING" $@ || { echo "missing symbols in $@"; rm -f $@; exit 1; }
	@grep -q "^\*\*\.subckt $*" $@ || { echo "$@ is not a subcircuit"; rm -f $@; exit 1; }

model: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf --target_cpu generic $< -o $@

cosim: $(COSIM)

# Controller for d_cosim. vlnggen names its library after the first .v file it is given, so the
# wrapper goes in through a .v link. It can exit 0 after a failed build, so we judge the library.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/datring_ctrl_cosim.sv build/cosim/datring_ctrl_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module datring_ctrl_cosim -I../../rtl \
	  datring_ctrl_cosim.v ../../rtl/datring_ctrl.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/cosim/vlnggen.log; echo "no library $@"; exit 1; }

test: all
	$(PYTHON) -m pytest -q tests

# fixed work whose CPU time scales the benches' times between machines
yardstick:
	$(PYTHON) scripts/yardstick.py

lock: all
	$(PYTHON) benches/loop.py settle --corner $(CORNER) --plot doc/plots/lock_transient.png

# timed 2 ns slice of the whole macro, not run in CI
slice: all
	$(PYTHON) scripts/slice.py --corner $(CORNER)

# macro power by block, open loop at 4 GHz with each group on its own supply, not run in CI
power: netlists
	$(PYTHON) scripts/power.py --corner $(CORNER)

# The controller's tables, not run in CI. The vco bench at tt gives the logic bench's f(vctrl),
# and each corner and crossing its preset, pump and loaded-ring runs, about 100 CPU minutes.
CHARACTERISATION := rtl/characterisation
VCO_RUN := build/signoff/datring.sim.vco/spec/vco/tt
POINTS := tt ss_hot ff_cold ss_cold ff_hot

characterise: all
	rm -f $(VCO_RUN)/kvco.csv
	signoff sim signoff/datring.toml vco --corner tt
	@mkdir -p $(CHARACTERISATION)
	{ echo "# Written by the vco bench at tt"; cat $(VCO_RUN)/kvco.csv; } > $(CHARACTERISATION)/vco_tt.csv.new
	mv $(CHARACTERISATION)/vco_tt.csv.new $(CHARACTERISATION)/vco_tt.csv
	for point in $(POINTS); do $(PYTHON) scripts/characterise.py $$point || exit 1; done

# Every block's shortest bench once at the crossings, not run in CI. It writes doc/crossings.md.
crossings: all
	$(PYTHON) scripts/crossing_sweep.py

# ring sizing by modified conjugate gradient at the slowest corner, not run in CI. Its first
# run took 22 CPU minutes on 2 workers. It writes doc/sizing.csv and leaves the schematic alone.
size: all
	$(PYTHON) scripts/size.py

# trim table for the controller and loop values for the logic bench
tables:
	$(PYTHON) -m datring.tables

# tuning curves from the vco bench's runs at the three corners, e.g. VCO_RUNS=build/signoff/datring/spec/vco
VCO_RUNS ?= build/signoff/datring/spec/vco
tuning-plot:
	$(PYTHON) scripts/tuning_plot.py $(VCO_RUNS)

# phase noise by source at N = 16 from a noise bench run folder, e.g.
# NOISE_RUN=build/signoff/datring/spec/noise/tt NOISE_LABEL="noise bench at tt, schematic"
NOISE_RUN ?= build/signoff/datring/spec/noise/tt
NOISE_LABEL ?= noise bench at tt, schematic
phase-noise-plot:
	$(PYTHON) scripts/phase_noise_plot.py $(NOISE_RUN) --label "$(NOISE_LABEL)"

signoff: all
	signoff run signoff/datring.toml

pending:
	@cat signoff/pending

# every leaf netlist against the one drawn at revision BASE, for a redraw that keeps the circuit
compare-netlists: netlists
	@test -n "$(BASE)" || { echo "give BASE=revision"; exit 1; }
	rm -rf build/base && mkdir -p build/base/netlists
	git archive $(BASE) xschem | tar -x -C build/base
	@for cell in $(CELLS); do \
	  xschem --rcfile build/base/xschem/xschemrc -n -s -q -x -o build/base/netlists \
	    --tcl 'set undo_type memory' build/base/xschem/$$cell.sch >/dev/null 2>&1 || true; \
	done
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m datring.netlist build/base/netlists/$$cell.spice build/xschem/$$cell.spice || status=1; \
	done; exit $$status

clean:
	rm -rf build
