RANGE ?= low
CORNER ?= typ
CYCLES ?= 32
SEED ?= 0

PYTHON ?= python3
IVERILOG ?= iverilog
RTL := rtl/rp_seq.sv rtl/rp_counter.sv rtl/rp_compare.sv rtl/rp_readout.sv rtl/rp_logic.sv
COSIM := build/logic/rp_logic.vvp
SIM_OUT := build/sim/$(RANGE)_$(CORNER)_$(CYCLES)_$(SEED)
SIM_RUN := $(if $(filter 0,$(SEED)),-not -path '*_sample_*',-path '*_sample_$(SEED)/*')

.PHONY: all logic netlists sim test signoff mc isolation puf layout drc lvs pex model-check clean

all: logic

logic: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rp_logic -o $@ $(RTL)

netlists:
	$(PYTHON) scripts/gen_netlists.py spice

# arguments are checked before anything is built or simulated. signoff draws mismatch chips in
# order, at least two, beside one nominal run, so SEED=n simulates chips 1 to n (or 1 and 2) and
# prints chip n
sim:
	@$(PYTHON) scripts/sim_args.py "$(RANGE)" "$(CORNER)" "$(CYCLES)" "$(SEED)"
	@$(MAKE) --no-print-directory logic
	@samples=$$(( $(SEED) == 0 ? 0 : $(SEED) < 2 ? 2 : $(SEED) )); \
	command="signoff sim signoff/rhoprint.toml macro --corner $(CORNER) --samples $$samples \
		--at range=$(if $(filter high,$(RANGE)),1,0) --at cycles=$(CYCLES) --out $(SIM_OUT)"; \
	echo "$$command"; $$command; \
	status=$$?; \
	run=$$(find $(SIM_OUT)/spec/macro -name macro.txt $(SIM_RUN) | head -n 1); \
	$(PYTHON) scripts/measure.py response macro.txt --table --folder "$${run%/macro.txt}" || exit 1; \
	exit $$status

test: logic layout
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

signoff: logic
	signoff run signoff/rhoprint.toml

# SEEDS chips from seed FIRST, one a core unless JOBS is given. SETTLE and WINDOW override the timing
mc:
	$(PYTHON) scripts/mc.py --range $(RANGE) --seeds $(or $(SEEDS),40) --first $(or $(FIRST),1) \
		$(if $(JOBS),--jobs $(JOBS)) $(if $(SETTLE),--settle $(SETTLE)) $(if $(WINDOW),--window $(WINDOW))

LAYOUT := build/layout/rp_array.gds

layout: $(LAYOUT)

$(LAYOUT): layout/rp_array.py
	$(PYTHON) layout/rp_array.py $@

drc: layout
	signoff run signoff/rp_array.toml --only drc
	$(PYTHON) scripts/layout_rules.py $(LAYOUT)

lvs: layout
	signoff run signoff/rp_array.toml --only lvs

EXTRACTED := build/extracted/rp_array.spice

pex: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT)
	signoff extract signoff/rp_array.toml rp_array

# each ring with all 17 running against the same ring alone, on mismatch chip SEED (default 1)
isolation:
	$(PYTHON) scripts/isolation.py --seed $(if $(filter-out 0,$(SEED)),$(SEED),1) $(if $(JOBS),--jobs $(JOBS))

# SEEDS mismatch chips from seed FIRST in ngspice, one a core unless JOBS is given, then every chip
# at nominal and the four extremes in the model with the logic. the window is 256 cycles in the low
# range and 32 in the high range. ANALOG= gives a file of the model's delay, settle and jitter keys
# in place of the block runs
puf: logic
	$(PYTHON) scripts/puf.py --simulate --range $(RANGE) --seeds $(or $(SEEDS),40) --first $(or $(FIRST),1) \
		$(if $(ANALOG),--analog $(ANALOG)) $(if $(JOBS),--jobs $(JOBS))

# the nominal chip at CORNER through signoff, or mismatch chip SEED at the typical corner on the
# extracted array. the table of model and transistor counts is in the run's log
MODEL_OUT := build/model/$(CORNER)

model-check: logic
	@$(PYTHON) scripts/sim_args.py low "$(CORNER)" 32 "$(SEED)"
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
