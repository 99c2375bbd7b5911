PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3
CONFIG := signoff/spectrumpair.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOCK_RUN := build/signoff/spectrumpair.sim.lock/spec/lock/tt_27c_1v80

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/net/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists layout lock model-fit test unit rtl signoff crossings model-crossings drift clean

all: netlists lock

netlists: $(NETLISTS)

build/net/%.spice: cells/%.sch
	@mkdir -p build/net $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build/net $<
	@test -s $@

# drawn cells: GDS from each cell's Magic script, never committed
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/gds/$*.log; exit 1; }

# typical-corner lock run and its plot
lock: netlists
	signoff sim $(CONFIG) lock --corner tt_27c_1v80
	$(PYTHON) scripts/plot_lock.py $(LOCK_RUN) doc/lock_transient.png

# fitted model at the three corners: tt and ss parameter files, tuning curves, doc/model_fit.md (outside CI)
MODEL_CORNERS := tt_27c_1v80 ss_125c_1v71 ff_m40c_1v89
MODEL_RUNS := $(foreach corner,$(MODEL_CORNERS),build/model/$(corner)/spec/model/$(corner))
model-fit: netlists
	for corner in $(MODEL_CORNERS); do signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner & done; wait
	cp build/model/tt_27c_1v80/spec/model/tt_27c_1v80/model_params.txt model/params_tt.txt
	cp build/model/ss_125c_1v71/spec/model/ss_125c_1v71/model_params.txt model/params_ss.txt
	cp build/model/ff_m40c_1v89/spec/model/ff_m40c_1v89/model_params.txt model/params_ff_m40c_1v89.txt
	$(PYTHON) benches/spur_measure.py --write-lock model/params_ss.txt benches/spur_lock_ss.inc
	$(PYTHON) scripts/plot_tuning.py model/params_tt.txt doc/tuning_tt.png
	$(PYTHON) scripts/plot_phase_noise.py build/model/tt_27c_1v80/spec/model/tt_27c_1v80/noise doc/phase_noise.png tt_27c_1v80
	$(PYTHON) scripts/model_table.py $(MODEL_RUNS)

unit:
	$(PYTHON) -m pytest -q tests

# controller lint and synthesis check
rtl:
	scripts/rtl_check.sh

# each block's shortest bench at the crossings of the supply, temperature and passive ranges (outside CI)
crossings: netlists
	scripts/crossings.sh

# the model bench alone at the crossings, bandwidth and margin at the controller's trims (outside CI)
MODEL_CROSSINGS_OUT := build/crossings/model
model-crossings: netlists
	BENCHES=model OUT=$(MODEL_CROSSINGS_OUT) scripts/crossings.sh
	cp $(MODEL_CROSSINGS_OUT)/sim/model.ff_125c_1v71/spec/model/ff_125c_1v71/model_params.txt model/params_ff_125c_1v71.txt

# cold start at one end of the temperature and supply range, then the other end with the band kept (outside CI)
DRIFT_PAIRS := model/params_ff_m40c_1v89.txt,model/params_ff_125c_1v71.txt model/params_ss.txt,model/params_ff_m40c_1v89.txt
DRIFT_RAMP := --steps 40 --interval-ns 500
drift:
	@status=0; for pair in $(DRIFT_PAIRS); do \
	  first=$${pair%,*}; other=$${pair#*,}; \
	  for ramp in "" "$(DRIFT_RAMP)"; do \
	    $(PYTHON) scripts/drift.py $$first $$other $$ramp || status=1; \
	    $(PYTHON) scripts/drift.py $$other $$first $$ramp || status=1; \
	  done; \
	done; exit $$status

signoff: netlists layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: netlists unit rtl signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
