RANGE ?= low
CORNER ?= typ
CYCLES ?= 32
SEED ?= 0

PYTHON ?= python3
IVERILOG ?= iverilog
RTL := rtl/rp_seq.sv rtl/rp_counter.sv rtl/rp_compare.sv rtl/rp_readout.sv rtl/rp_logic.sv
COSIM := build/logic/rp_logic.vvp
SIM_OUT := build/sim/$(RANGE)_$(CORNER)_$(CYCLES)_$(SEED)
SIGNOFF_SIM := signoff sim signoff/rhoprint.toml macro --corner $(CORNER) --samples 0 \
	--at range=$(if $(filter high,$(RANGE)),1,0) --at cycles=$(CYCLES) --out $(SIM_OUT)

.PHONY: all packages logic netlists sim test signoff mc isolation puf layout drc lvs pex model-check clean

all: logic

# python packages that the scripts import, from PyPI on a machine without them
packages:
	@$(PYTHON) -c "import numpy, gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy gdstk

logic: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rp_logic -o $@ $(RTL)

netlists:
	$(PYTHON) scripts/gen_netlists.py spice

# arguments are checked before anything is built or simulated. SEED=0 runs the macro bench through
# signoff, and SEED=n runs mismatch chip n alone, the kit's mismatch sections with seed n on the
# extracted array
sim:
	@$(PYTHON) scripts/sim_args.py "$(RANGE)" "$(CORNER)" "$(CYCLES)" "$(SEED)"
	@$(MAKE) --no-print-directory packages logic layout $(if $(filter 0,$(SEED)),,$(EXTRACTED))
ifeq ($(SEED),0)
	@echo "$(SIGNOFF_SIM)"; $(SIGNOFF_SIM); \
	status=$$?; \
	run=$$(find $(SIM_OUT)/spec/macro -name macro.txt | head -n 1); \
	$(PYTHON) scripts/measure.py response macro.txt --table --folder "$${run%/macro.txt}" || exit 1; \
	exit $$status
else
	$(PYTHON) scripts/sim_args.py "$(RANGE)" "$(CORNER)" "$(CYCLES)" "$(SEED)" --simulate $(SIM_OUT)
	$(PYTHON) scripts/measure.py response macro.txt --table --folder $(SIM_OUT)
endif

test: packages logic layout
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(PYTHON) tests/logic/run.py --synth
	@mkdir -p build/netlists
	$(PYTHON) scripts/gen_netlists.py build/netlists
	cmp build/netlists/rp_array.sp spice/rp_array.sp
	cmp build/netlists/rp_macro.sp spice/rp_macro.sp
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: packages logic layout
	signoff run signoff/rhoprint.toml

# SEEDS chips from seed FIRST, one a core unless JOBS is given. SETTLE and WINDOW override the timing
mc: packages
	$(PYTHON) scripts/mc.py --range $(RANGE) --seeds $(or $(SEEDS),40) --first $(or $(FIRST),1) \
		$(if $(JOBS),--jobs $(JOBS)) $(if $(SETTLE),--settle $(SETTLE)) $(if $(WINDOW),--window $(WINDOW))

LAYOUT := build/layout/rp_array.gds

layout: $(LAYOUT)

$(LAYOUT): layout/rp_array.py | packages
	$(PYTHON) layout/rp_array.py $@

drc: packages layout
	signoff run signoff/rp_array.toml --only drc
	$(PYTHON) scripts/layout_rules.py $(LAYOUT)

lvs: layout
	signoff run signoff/rp_array.toml --only lvs

EXTRACTED := build/extracted/rp_array.spice

pex: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT)
	signoff extract signoff/rp_array.toml rp_array

# each ring with all 17 running against the same ring alone, on chip SEED of make mc (default 1)
isolation: packages
	$(PYTHON) scripts/isolation.py --seed $(if $(filter-out 0,$(SEED)),$(SEED),1) $(if $(JOBS),--jobs $(JOBS))

# SEEDS mismatch chips from seed FIRST in ngspice, one a core unless JOBS is given, then every chip
# at nominal and the four extremes in the model with the logic. the window is 256 cycles in the low
# range and 32 in the high range. ANALOG= gives a file of the model's delay, settle and jitter keys
# in place of the block runs
puf: packages logic
	$(PYTHON) scripts/puf.py --simulate --range $(RANGE) --seeds $(or $(SEEDS),40) --first $(or $(FIRST),1) \
		$(if $(ANALOG),--analog $(ANALOG)) $(if $(JOBS),--jobs $(JOBS))

# the nominal chip at CORNER through signoff, or mismatch chip SEED at the typical corner on the
# extracted array. the table of model and transistor counts is in the run's log
MODEL_OUT := build/model/$(CORNER)

model-check:
	@$(PYTHON) scripts/sim_args.py low "$(CORNER)" 32 "$(SEED)"
	@$(MAKE) --no-print-directory packages logic layout
ifeq ($(SEED),0)
	signoff sim signoff/rhoprint.toml model --corner $(CORNER) --samples 0 --out $(MODEL_OUT); \
	status=$$?; log=$(MODEL_OUT)/spec/model/$(CORNER)/command.log; \
	cat $$log || exit 1; grep -q '^count_err = ' $$log || exit 1; exit $$status
else
	@test "$(CORNER)" = typ || { echo "make model-check: mismatch chips run at CORNER=typ" >&2; exit 1; }
	$(MAKE) --no-print-directory $(EXTRACTED)
	$(PYTHON) scripts/model_bench.py --chip $(SEED)
endif

clean:
	rm -rf build
