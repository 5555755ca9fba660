RANGE ?= low
CORNER ?= typ
CYCLES ?= 32

PYTHON ?= python3
IVERILOG ?= iverilog
RTL := rtl/rp_seq.sv rtl/rp_counter.sv rtl/rp_compare.sv rtl/rp_readout.sv rtl/rp_logic.sv
COSIM := build/logic/rp_logic.vvp
SIM_OUT := build/sim/$(RANGE)_$(CORNER)_$(CYCLES)

.PHONY: all logic netlists sim test signoff mc puf layout drc lvs pex model-check clean

all: logic

logic: $(COSIM)

$(COSIM): $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rp_logic -o $@ $(RTL)

netlists:
	$(PYTHON) scripts/gen_netlists.py spice

# arguments are checked before anything is built or simulated
sim:
	@$(PYTHON) scripts/sim_args.py "$(RANGE)" "$(CORNER)" "$(CYCLES)"
	@$(MAKE) --no-print-directory logic
	signoff sim signoff/rhoprint.toml macro --corner $(CORNER) --samples 0 \
		--at range=$(if $(filter high,$(RANGE)),1,0) --at cycles=$(CYCLES) --out $(SIM_OUT)
	@$(PYTHON) scripts/measure.py response macro.txt --table \
		--folder $$(dirname $$(find $(SIM_OUT) -name macro.txt | head -n 1))

test: logic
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

mc puf layout drc lvs pex model-check:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
