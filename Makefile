# ==============================================================================
# Makefile  Build, test and sign off posy-ladder
# ==============================================================================

PDK_ROOT        ?= /opt/pdk
STDCELL         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY_TYPICAL := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON          ?= python3

COSIM_DIR := build/cosim
LOGIC_DIR := build/logic
CONFIG    := signoff/posy_ladder.toml

export LIBERTY_TYPICAL LOGIC_DIR
export TMPDIR := /tmp

.PHONY: all rtl logic test tune signoff check clean

all: rtl logic

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: $(COSIM_DIR)/posy_search_cosim.so

# vlnggen names its library after the last .v argument and takes no .sv, so
# it writes ".so", which is renamed here
$(COSIM_DIR)/posy_search_cosim.so: rtl/posy_search.sv rtl/posy_search_cosim.sv
	verilator --lint-only -Wall rtl/posy_search.sv
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cp $^ $(COSIM_DIR)/
	cd $(COSIM_DIR) && ngspice vlnggen posy_search_cosim.sv posy_search.sv > vlnggen.log 2>&1
	test -f $(COSIM_DIR)/.so || { tail -20 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

logic: $(LOGIC_DIR)/power.spice

$(LOGIC_DIR)/posy_search.v: rtl/posy_search.sv scripts/synth_logic.tcl
	@mkdir -p $(LOGIC_DIR)
	yosys -q -c scripts/synth_logic.tcl

$(LOGIC_DIR)/power.spice: $(LOGIC_DIR)/posy_search.v scripts/logic_power.tcl
	sta -no_init -no_splash -exit scripts/logic_power.tcl

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

tune: all
	signoff sim $(CONFIG) tune --corner tt --samples 0

signoff: all
	signoff run $(CONFIG)

check: all test signoff

clean:
	rm -rf build
