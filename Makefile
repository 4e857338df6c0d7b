# Risotron preamplifier: sizes into design/, netlists, layouts and views into build/

PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PRIMITIVES := prim_nmos prim_pmos prim_rppd prim_cmim
CELLS := $(PRIMITIVES) main_amp feedback neg_r chopper clock_gen aux_amp preamp
SCHEMATICS := main_amp feedback neg_r chopper clock_gen aux_amp preamp
BENCHES := loop amp_noise ac noise supply split alpha clock aux step offset

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/benches/%.sp)

.PHONY: main all gds netlists benches sizes setup check-ring check-rules test clean
main: sizes all

all: netlists benches gds

gds: $(GDS)
netlists: $(NETLISTS)
benches: $(DECKS)

# Sizes: characterise the kit's devices, size main_amp, confirm it in ngspice, write design/
sizes:
	$(PYTHON) -m risotron size

build/gds/%.gds: layout/cells/%.py $(wildcard layout/primitives/*.py) design/sizes.toml risotron/feedback.py xschem/cells_sch.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd output=$@ -r $<

# The top cell reads its sub-cells from their GDS
build/gds/preamp.gds: build/gds/main_amp.gds build/gds/feedback.gds build/gds/neg_r.gds build/gds/chopper.gds \
    build/gds/clock_gen.gds build/gds/aux_amp.gds
build/gds/aux_amp.gds: build/gds/chopper.gds

# xschem descends into every symbol's schematic, so a netlist depends on all of them
CELL_SOURCES := $(wildcard xschem/*.sym) $(SCHEMATICS:%=xschem/%.sch) design/sizes.toml risotron/netlist.py risotron/sizes.py

xschem/feedback.sch: xschem/feedback_sch.py risotron/feedback.py
	$(PYTHON) $< $@

# cells_sch.py reads main_amp's pair instances from sizes.toml and the drawn symbols' pins
xschem/main_amp.sch xschem/preamp.sch xschem/neg_r.sch xschem/neg_r.sym xschem/chopper.sch xschem/chopper.sym \
    xschem/clock_gen.sch xschem/clock_gen.sym xschem/aux_amp.sch xschem/aux_amp.sym &: xschem/cells_sch.py \
    design/sizes.toml xschem/main_amp.sym xschem/feedback.sym
	$(PYTHON) $<

build/netlist/%.spice: xschem/%.sch $(CELL_SOURCES)
	$(PYTHON) -m risotron.netlist $< design/sizes.toml $@

build/benches/%.sp: xschem/tb_%.sch $(CELL_SOURCES)
	$(PYTHON) -m risotron.netlist $< design/sizes.toml $@ --bench

check-ring: build/gds/main_amp.gds build/gds/neg_r.gds
	$(PYTHON) layout/checks/guard_ring.py build/gds/main_amp.gds main_amp --net VSS
	$(PYTHON) layout/checks/guard_ring.py build/gds/neg_r.gds neg_r --net VSS

check-rules: $(GDS)
	@for cell in $(CELLS); do echo "$$cell:"; $(PYTHON) layout/checks/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; done

# Test tools
# pytest goes into the interpreter that has klayout; patch and rsync are used by the sign-off faults.
setup:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check pytest
	@command -v patch >/dev/null && command -v rsync >/dev/null || \
		{ apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch rsync >/dev/null; }

test: setup all
	$(PYTHON) -m pytest -q tests
	$(MAKE) check-ring check-rules
	signoff run signoff/preamp.toml

clean:
	rm -rf build
