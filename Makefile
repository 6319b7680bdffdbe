# datring build, benches and tests
CELLS := cgm_bias vi_stage ring_stage phase_buffer tap_buffer tspc_div2 div678 pfd charge_pump cp_buffer loop_filter
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

NETLISTS := $(CELLS:%=build/xschem/%.spice)
OSDI := build/model/ring_osc.osdi

.PHONY: all netlists model test lock signoff pending clean

all: netlists model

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
	openvaf $< -o $@

test: all
	$(PYTHON) -m pytest -q tests

lock: all
	$(PYTHON) benches/settle.py --corner $(CORNER) --plot doc/plots/lock_transient.png

signoff: all
	signoff run signoff/datring.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
