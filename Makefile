# lumcsa build

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/lumcsa.toml
CORNER ?= tt
RUNS := build/signoff/lumcsa.sim

ROWLESS := drive buffer_sweep buffer_step shaper_block

.PHONY: all setup netlist pulse bench trim $(ROWLESS) test plots clean

all: netlist

# install the Python packages
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# run the 1 pC pulse at tt and plot it
pulse: setup netlist
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m lumcsa.plot pulse $(RUNS).pulse/spec/pulse/tt/pulse.dat build/pulse_tt.png

# run one bench at one corner: make bench BENCH=noise CORNER=ss_cold
bench: setup netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# gain, FWHM and baseline at every trim code, tt
# Codes 2 and 3 are meant for the slow corners and take the gain above its row at tt, so the
# exit status is ignored and the printed figures are what counts.
trim: setup netlist
	-signoff sim -j 2 $(CONFIG) pulse --corner tt --at code=0,1,2,3

# benches that no row reads, at every corner
$(ROWLESS): setup netlist
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $@ --corner $$corner || exit 1; done

# measurement tests, then the whole sign-off
test: setup netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# datasheet plots, committed under doc/
plots: setup netlist
	$(PYTHON) -m lumcsa.plot datasheet doc

clean:
	rm -rf build
