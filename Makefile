CORNER ?= tt
TEMP ?=
VDD ?=
RANGE ?= wide
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCK_GDS := $(foreach cell,integrator ota bias lshift lshift_pd diffamp,build/layout/$(cell).gds)
NETLISTS := $(foreach cell,dogbone integrator ota bias lshift lshift_pd diffamp,build/merged/$(cell).spice)

# The user's settings stay out of the tools' environment, because make exports command-line
# variables and iverilog takes TEMP as its temporary folder.
unexport CORNER TEMP VDD RANGE
LIMITS := $(wildcard signoff/*.limits.toml)

comma := ,
space := $(empty) $(empty)
narrow_wide = $(if $(filter narrow,$(RANGE)),1,$(if $(filter wide,$(RANGE)),0,$(error RANGE is wide or narrow)))
at = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) --at narrow=$(narrow_wide)

.PHONY: all rtl seqbench flow sim model models datasheet layout abstract extract crossings_sweep mismatch duty test pytest signoff clean

all: rtl

# RTL
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/sequencer.vvp

build/tb/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	@mkdir -p build/tb
	iverilog -g2012 -o $@ $^

seqbench: build/tb/sequencer_tb.vvp
	vvp -n $<

# STOCK FLOW
flow:
	bash flow/run.sh

# WHOLE-CIRCUIT SIMULATION
# signoff sim judges every row it prints at the corner asked, so full_scale_typ reads as missed away
# from tt; a run fails only when a figure is missing.
define simulate
	signoff sim signoff/dogbone.toml transfer wakeup $(1) | tee $(2); true
	@grep -q 'nonlinearity_pct=' $(2) && grep -q 'wakeup_us=' $(2) \
	  || { echo "error: no nonlinearity or wake-up figure, see $(2)" >&2; exit 1; }
endef

sim: rtl $(NETLISTS)
	@mkdir -p build
	$(call simulate,--corner $(CORNER) $(at),build/sim.log)

# MODEL
# The model bench fits the blocks at one corner and checks the model's full scale against a short
# transistor conversion, and model_shift checks its electrode shift; the sweep then runs on the fits alone.
model_tag = $(CORNER)$(if $(TEMP),_$(TEMP)C)$(if $(VDD),_$(VDD)V)
model_fits = build/model/fits_$(model_tag)

model: rtl $(NETLISTS)
	@mkdir -p build/model
	signoff sim signoff/dogbone.toml model model_shift --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) \
	  --out $(model_fits) | tee $(model_fits).log; true
	$(PYTHON) -m dogbone_cv.sweep $(model_fits) --range $(RANGE) --json build/model/$(RANGE)_$(model_tag).json \
	  --run "make model RANGE=$(RANGE) CORNER=$(CORNER)$(if $(TEMP), TEMP=$(TEMP))$(if $(VDD), VDD=$(VDD))"

# DATASHEET
# Generated from the last sign-off runs, which make signoff leaves in build/signoff (run here only
# when they are missing), and from the model at the three corners in both ranges.
SIGNOFF_REPORTS := $(foreach config,dogbone integrator crossings ota bias lshift diffamp macro,build/signoff/$(config)/report.json)
MODEL_CORNERS := tt slow fast

$(SIGNOFF_REPORTS):
	$(MAKE) signoff

models: rtl $(NETLISTS)
	@mkdir -p build/model
	signoff sim signoff/dogbone.toml model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) --out build/model/fits \
	  | tee build/model/fits.log; true
	@for corner in $(MODEL_CORNERS); do for range in wide narrow; do \
	  $(PYTHON) -m dogbone_cv.sweep build/model/fits/spec/model/$$corner/model_parameters.json --range $$range \
	    --json build/model/$${range}_$$corner.json --run "make models" || exit 1; \
	done; done

datasheet: $(SIGNOFF_REPORTS) models
	$(PYTHON) -m dogbone_cv.datasheet --signoff build/signoff --model build/model --out doc

# LAYOUT
build/layout/integrator.gds: layout/integrator.py layout/ota.py layout/intsw.py layout/cbarray.py layout/kit.py
build/layout/ota.gds: layout/ota.py layout/kit.py
build/layout/bias.gds: layout/bias.py layout/kit.py
build/layout/lshift.gds build/layout/lshift_pd.gds: layout/lshift.py layout/kit.py

build/layout/diffamp.gds: layout/diffamp.py layout/ota.py layout/kit.py

$(BLOCK_GDS):
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) $< $@

build/layout/dogbone.gds: $(filter-out layout/render.py,$(wildcard layout/*.py))
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/dogbone.py $@

# Magic writes the abstract from the GDS, pins and obstructions only.
build/layout/dogbone.lef: build/layout/dogbone.gds layout/abstract.tcl
	GDS=$< CELL=dogbone LEF=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/abstract.tcl > build/layout/abstract.log 2>&1 \
	  || { tail -n 20 build/layout/abstract.log >&2; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@, see build/layout/abstract.log" >&2; exit 1; }

abstract: build/layout/dogbone.lef

layout: $(BLOCK_GDS) build/layout/dogbone.lef
	signoff run signoff/integrator.toml --only drc,lvs
	signoff run signoff/ota.toml --only drc,lvs
	signoff run signoff/bias.toml --only drc,lvs
	signoff run signoff/lshift.toml --only drc,lvs
	signoff run signoff/diffamp.toml --only drc,lvs
	signoff run signoff/macro.toml --only drc,lvs,lef

# The project's own netlist of each drawn cell, which signoff/dogbone.toml and signoff/crossings.toml
# simulate: Magic's extraction (through the block's own configuration, which keeps Magic's) with the
# parallel fingers of each device merged into one instance of ng fingers.
netlist_config = $(if $(filter dogbone,$(1)),macro,$(if $(filter lshift_pd,$(1)),lshift,$(1)))

build/merged/%.spice: build/layout/%.gds dogbone_cv/merge.py
	signoff extract signoff/$(call netlist_config,$*).toml $*
	$(PYTHON) -m dogbone_cv.merge build/extracted/$*.spice $@

# generated pictures, committed
doc/integrator_layout.png doc/dogbone_layout.png: doc/%_layout.png: build/layout/%.gds layout/render.py
	$(KLAYOUT_PYTHON) layout/render.py $< $@

extract: rtl $(NETLISTS)
	signoff extract signoff/integrator.toml integrator
	signoff extract signoff/macro.toml dogbone
	$(call simulate,--corner tt,build/extract.log)

# RECORDED RUNS
# outside CI, run once and recorded in the README
crossings_sweep mismatch duty: rtl $(NETLISTS)
	signoff run signoff/runs/$@.toml | tee build/$@.log

# TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl $(NETLISTS) build/layout/dogbone.lef
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
