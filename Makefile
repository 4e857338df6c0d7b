# Risotron preamplifier: sizes, netlists, layouts and views into build/

PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

PRIMITIVES := prim_nmos prim_pmos prim_rppd prim_cmim
CELLS := $(PRIMITIVES) main_amp

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all gds netlists test clean
all: netlists gds

gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: layout/cells/%.py $(wildcard layout/primitives/*.py) design/sizes.toml
	@mkdir -p $(dir $@)
	$(KLAYOUT) -zz -rd output=$@ -r $<

clean:
	rm -rf build
