# rtl/Makefile: lint, a synthesis check and the d_cosim library of the control logic.
#   make -C rtl lint    Verilator lint, every warning (-Wall)
#   make -C rtl synth   yosys (read_slang) generic synthesis: a check that it synthesises
#   make -C rtl cosim   build/cosim/pll_ctrl_cosim.so, the Verilated logic for ngspice's d_cosim
#   make -C rtl cosim-product   build/cosim/pll_ctrl_cosim_product.so, the same with the product's
#                       waits (the power-up run, DR9)
# The cosim wrapper's waits are its parameters' defaults (rtl/pll_ctrl_cosim.sv).

SHELL  := /bin/bash
ROOT   := $(abspath ..)
BUILD  := $(ROOT)/build/cosim
SRC    := $(abspath pll_count.sv pll_ctrl.sv)
COSIM  := $(abspath pll_ctrl_cosim.sv)

.PHONY: all lint synth cosim cosim-product clean
all: lint synth cosim

lint:
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module pll_ctrl $(SRC)
	verilator --lint-only -Wall -Wno-DECLFILENAME --top-module pll_ctrl_cosim $(SRC) $(COSIM)

synth:
	@mkdir -p $(ROOT)/build/synth
	yosys -q -l $(ROOT)/build/synth/pll_ctrl.log \
	  -p "read_slang $(SRC) --top pll_ctrl; synth -top pll_ctrl -flatten; check -assert; stat"

# vlnggen (ngspice's own script) runs Verilator and links the d_cosim shim. ngspice takes every
# dash option for itself, so Verilator gets file names only: the top is the one module that no other
# instantiates (pll_ctrl_cosim), and the sources are lint-clean, so Verilator's default warnings
# pass. The library is named after the first .v file; with .sv sources the name is empty (".so"),
# renamed here. vlnggen refuses to run where an inputs.h lies, so it runs in a clean folder.
cosim: $(BUILD)/pll_ctrl_cosim.so

$(BUILD)/pll_ctrl_cosim.so: $(SRC) $(COSIM)
	rm -rf $(BUILD)/vl && mkdir -p $(BUILD)/vl
	cd $(BUILD)/vl && ngspice vlnggen $(SRC) $(COSIM) > vlnggen.log 2>&1; \
	  test -f .so || { tail -30 vlnggen.log; exit 1; }
	mv $(BUILD)/vl/.so $@
	@echo "built $@"

# The power-up run's logic: the wrapper with its parameters' defaults set to pll_ctrl's own (the
# product's waits), generated into build/ by this rule (vlnggen passes no -G to Verilator).
cosim-product: $(BUILD)/pll_ctrl_cosim_product.so

$(BUILD)/pll_ctrl_cosim_product.so: $(SRC) $(COSIM)
	rm -rf $(BUILD)/vlp && mkdir -p $(BUILD)/vlp
	cp $(COSIM) $(BUILD)/vlp/pll_ctrl_cosim.sv
	for p in $$(grep -oE 'parameter int T_[A-Z]+ += [0-9]+' pll_ctrl.sv | awk '{print $$3 "=" $$5}'); do \
	  n=$${p%%=*}; v=$${p##*=}; sed -i -E "s/(parameter int $$n +=) [0-9]+/\1 $$v/" $(BUILD)/vlp/pll_ctrl_cosim.sv; done
	cd $(BUILD)/vlp && ngspice vlnggen $(SRC) pll_ctrl_cosim.sv > vlnggen.log 2>&1; \
	  test -f .so || { tail -30 vlnggen.log; exit 1; }
	mv $(BUILD)/vlp/.so $@
	@echo "built $@"

clean:
	rm -rf $(BUILD) $(ROOT)/build/synth
