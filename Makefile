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

pex: layout
	signoff extract signoff/rp_array.toml rp_array

# each ring with all 17 running against the same ring alone, on mismatch chip SEED (default 1)
isolation:
	$(PYTHON) scripts/isolation.py --seed $(if $(filter-out 0,$(SEED)),$(SEED),1) $(if $(JOBS),--jobs $(JOBS))

# the model's delay, settle and jitter keys for puf.py, which make puf needs in place
ANALOG ?= build/puf/analog.txt

# SEEDS mismatch chips from seed FIRST in ngspice, one a core unless JOBS is given, then every chip
# at nominal and the four extremes in the model with the logic. the window is 256 cycles in the low
# range and 32 in the high range
puf: $(ANALOG)
	$(PYTHON) scripts/puf.py --simulate --range $(RANGE) --seeds $(or $(SEEDS),40) --first $(or $(FIRST),1) \
		--analog $(ANALOG) $(if $(JOBS),--jobs $(JOBS))

model-check:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
