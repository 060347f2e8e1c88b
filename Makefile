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
STUDIES := overload enc_cdet power_blocks

.PHONY: all setup netlist layout model pulse bench trim ranges optable characteristics fine_linearity $(ROWLESS) $(STUDIES) mosratio_check test plots clean

all: netlist layout model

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

# draw the core; the channel runs on its extraction
layout: build/layout/csa_core.gds

build/layout/csa_core.gds: layout/csa_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/magic.log; exit 1; }

# compile the behavioural model
model: build/lumcsa.osdi

build/lumcsa.osdi: model/lumcsa.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# run the 1 pC pulse at tt and plot it
pulse: setup netlist layout model
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m lumcsa.plot pulse $(RUNS).pulse/spec/pulse/tt/pulse.dat build/pulse_tt.png

# run one bench at one corner: make bench BENCH=noise CORNER=ss_cold
bench: setup netlist layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# gain, FWHM and baseline at every trim code, tt (the pulse bench measures every code)
trim: setup netlist layout model
	signoff sim $(CONFIG) pulse --corner tt

# figures across each pin's operating range at tt, tables and plots in build/ranges
ranges: setup netlist layout model
	$(PYTHON) -m lumcsa.ranges

# idle of every output stage and its floating devices: every corner, every code at tt and ss_lowrc, VPRE 1.1 to 1.5 V
optable: setup netlist layout model
	$(PYTHON) -m lumcsa.optable

# benches that no row reads, at every corner
$(ROWLESS): setup netlist layout model
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $@ --corner $$corner || exit 1; done

# overload recovery, ENC against Cdet and power by block, each into build/TARGET
$(STUDIES): setup netlist layout model
	$(PYTHON) -m lumcsa.overload $@

# fine linearity on the model, at every corner
fine_linearity: setup netlist layout model
	signoff sim $(CONFIG) fine_linearity --corner tt,ss_cold,ff_hot,ss_lowrc,ff_lowvdd,ff_highrc

# MOS resistor ratio on the extracted core at tt and the fast corners, as drawn, and at tt with M2 at four units (reads 1.25)
mosratio_check: setup netlist layout model
	signoff sim $(CONFIG) mosratio --corner tt,ff_hot,ff_lowvdd,ff_highrc --samples 0
	rm -rf build/m2_four && mkdir -p build/m2_four
	git ls-files | tar -cf - -T - | tar -xf - -C build/m2_four
	cd build/m2_four && patch -s -p1 < signoff/faults/m2_four_units.patch && $(MAKE) --no-print-directory netlist layout \
	  && signoff sim $(CONFIG) mosratio --corner tt --samples 0

# measurement tests, then the whole sign-off
test: setup netlist layout model
	$(PYTHON) -m pytest -q tests
	signoff run signoff/csa_core.toml
	signoff run $(CONFIG)

# datasheet tables from the last sign-off run (make test), committed under doc/
characteristics:
	$(PYTHON) -m lumcsa.characteristics --run build/signoff/lumcsa --output doc/characteristics.rst

# datasheet plots, committed under doc/
plots: setup netlist layout model enc_cdet overload
	$(PYTHON) -m lumcsa.plot datasheet doc

clean:
	rm -rf build
