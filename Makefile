# Risotron preamplifier: sizes, netlists, layouts and views into build/

PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PRIMITIVES := prim_nmos prim_pmos prim_rppd prim_cmim
CELLS := $(PRIMITIVES) main_amp
SCHEMATICS := main_amp
BENCHES := loop

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/benches/%.sp)

.PHONY: all gds netlists benches check-ring check-rules test clean
all: netlists benches gds

gds: $(GDS)
netlists: $(NETLISTS)
benches: $(DECKS)

build/gds/%.gds: layout/cells/%.py $(wildcard layout/primitives/*.py) design/sizes.toml
	@mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd output=$@ -r $<

build/netlist/%.spice: xschem/%.sch design/sizes.toml risotron/netlist.py risotron/sizes.py
	$(PYTHON) -m risotron.netlist $< design/sizes.toml $@

build/benches/%.sp: xschem/tb_%.sch xschem/main_amp.sym design/sizes.toml risotron/netlist.py risotron/sizes.py
	$(PYTHON) -m risotron.netlist $< design/sizes.toml $@ --bench main_amp

check-ring: build/gds/main_amp.gds
	$(PYTHON) layout/checks/guard_ring.py $< main_amp --net VSS

check-rules: $(GDS)
	@for cell in $(CELLS); do echo "$$cell:"; $(PYTHON) layout/checks/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; done

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) check-ring check-rules
	signoff run signoff/preamp.toml

clean:
	rm -rf build
