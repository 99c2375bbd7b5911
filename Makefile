PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/spectrumpair.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOCK_RUN := build/signoff/spectrumpair.sim.lock/spec/lock/tt_27c_1v80

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/net/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists lock params-tt test unit rtl signoff crossings clean

all: netlists lock

netlists: $(NETLISTS)

build/net/%.spice: cells/%.sch
	@mkdir -p build/net $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/net $<
	@test -s $@

# typical-corner lock run and its plot
lock: netlists
	signoff sim $(CONFIG) lock --corner tt_27c_1v80
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN) doc/lock_transient.png

# tt parameter file of the block models, from the model bench (outside CI)
params-tt: netlists
	signoff sim benches/blocks.toml model --corner tt_27c_1v80 --out build/params_tt
	cp build/params_tt/spec/model/tt_27c_1v80/model_params.txt model/params_tt.txt
	$(PYTHON) scripts/plot_tuning.py model/params_tt.txt doc/tuning_tt.png

unit:
	$(PYTHON) -m pytest -q tests

# controller lint and synthesis check
rtl:
	scripts/rtl_check.sh

# each block's shortest bench at the crossings of the supply, temperature and passive ranges (outside CI)
crossings: netlists
	scripts/crossings.sh

signoff: netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: netlists unit rtl signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
