PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/net/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test clean

all: netlists

netlists: $(NETLISTS)

build/net/%.spice: cells/%.sch
	@mkdir -p build/net $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/net $<
	@test -s $@

clean:
	rm -rf build
