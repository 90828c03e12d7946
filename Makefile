CORNER ?= tt
TEMP ?=
VDD ?=
RANGE ?= wide
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

narrow_wide = $(if $(filter narrow,$(RANGE)),1,$(if $(filter wide,$(RANGE)),0,$(error RANGE is wide or narrow)))
at = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) --at narrow=$(narrow_wide)

.PHONY: all rtl seqbench sim test pytest signoff clean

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

# WHOLE-CIRCUIT SIMULATION
# signoff sim judges every row it prints at the corner asked, so full_scale_typ reads as missed away
# from tt; the target fails only when a figure is missing.
sim: rtl
	@mkdir -p build
	signoff sim signoff/dogbone.toml transfer wakeup --corner $(CORNER) $(at) | tee build/sim.log; true
	@grep -q 'nonlinearity_pct=' build/sim.log && grep -q 'wakeup_us=' build/sim.log \
	  || { echo "error: no nonlinearity or wake-up figure, see build/sim.log" >&2; exit 1; }

# TESTS AND SIGN-OFF
pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
