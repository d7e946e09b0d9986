# ==============================================================================
# Makefile  Build, test and sign off posy-ladder
# ==============================================================================

PDK_ROOT        ?= /opt/pdk
STDCELL         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY_TYPICAL := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Debian's python3 carries numpy and pytest; a python3 earlier on the PATH
# may not, and the sign-off benches call python3 by name.
export PATH := /usr/local/bin:/usr/bin:$(PATH)
PYTHON ?= /usr/bin/python3

COSIM_DIR := build/cosim
LOGIC_DIR := build/logic
GDS_DIR   := build/gds
PEX_DIR   := build/extracted
FLOW_DIR  := build/flow
CONFIG    := signoff/posy_ladder.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS       := $(GDS_DIR)/posy_ota.gds $(GDS_DIR)/posy_bank.gds $(GDS_DIR)/posy_wave_series.gds
CROSSINGS := crossings/posy_crossings.toml
RECORDS   := records/posy_records.toml

# a sign-off run folder whose steps runs make records reads instead of
# running them again, and the records' simulations at once
STEPS_FROM   ?= build/signoff/posy_ladder
RECORDS_JOBS ?= 3

# the code that the search found at slow_cold in the last whole run, forced in
# the out-of-band tone runs of make crossings
OOB_CODE  ?= 1

DEB_PACKAGES := make patch g++ python3-numpy python3-pytest

export LIBERTY_TYPICAL LOGIC_DIR PDK_ROOT
export TMPDIR := /tmp

.PHONY: all packages rtl logic flow flow-png layout extracted layout-png test tune signoff check crossings records model-params datasheet clean

all: rtl logic layout extracted

# ------------------------------------------------------------------------------
# Packages
# ------------------------------------------------------------------------------
# vlnggen compiles the logic with g++, the faults are applied with patch, and
# the tests need numpy and pytest. Only what is missing is installed.

packages:
	@missing=$$(for package in $(DEB_PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then \
	    echo "installing $$missing"; \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y -qq --no-install-recommends $$missing >/dev/null; \
	fi

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: packages $(COSIM_DIR)/posy_search_cosim.so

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

# the kit's stock OpenROAD flow and the timing of both corners in build/flow,
# as the flow bench runs them; flow-png remakes the picture in doc/ from it
flow:
	$(PYTHON) scripts/flow.py --run $(FLOW_DIR)

flow-png:
	test -f $(FLOW_DIR)/results/ihp-sg13g2/posy_search/base/6_final.gds || $(MAKE) flow
	klayout -zz -r scripts/layout_png.py -rd gds=$(FLOW_DIR)/results/ihp-sg13g2/posy_search/base/6_final.gds -rd png=doc/posy_search.png

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The kit's PCells run inside KLayout, which finds them through KLAYOUT_PATH.
# The two-port's script reads the OTA and bank cells that the first two write.

layout: $(GDS)

$(GDS_DIR)/%.gds: layout/%.py
	@mkdir -p $(GDS_DIR)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<
	test -f $@

$(GDS_DIR)/posy_wave_series.gds: $(GDS_DIR)/posy_ota.gds $(GDS_DIR)/posy_bank.gds

# the committed picture of the two-port in doc/, remade by hand after a layout change
layout-png: $(GDS_DIR)/posy_wave_series.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/posy_wave_series.png

# ------------------------------------------------------------------------------
# Extracted two-port
# ------------------------------------------------------------------------------
# Magic's netlist of posy_wave_series, then the one that the sign-off
# simulates, with its fingers merged and shorted dummies dropped. With
# own_netlist set, signoff extract would write the second one, not Magic's.

extracted: $(PEX_DIR)/posy_wave_series.reduced.spice

$(PEX_DIR)/magic/posy_wave_series.spice: $(GDS) cells/posy_wave_series.spice cells/posy_ota.spice cells/posy_bank.spice
	signoff extract -D own_netlist= --out $(PEX_DIR)/log --to $(PEX_DIR)/magic signoff/posy_wave_series.toml posy_wave_series
	test -f $@

$(PEX_DIR)/posy_wave_series.reduced.spice: $(PEX_DIR)/magic/posy_wave_series.spice scripts/reduce_extracted.py
	$(PYTHON) scripts/reduce_extracted.py $< $@

# ------------------------------------------------------------------------------
# Main job: the whole filter tunes itself at the typical corner
# ------------------------------------------------------------------------------

tune: all
	@echo "posy-ladder: power-up, on-chip search, then ac and noise in test mode,"
	@echo "on transistors at tt (1.2 V, 27 C). This takes about 20 minutes."
	@start=$$(date +%s); \
	signoff sim $(CONFIG) tune --corner tt --samples 0 --out build/tune -j 1 > build/tune.log 2>&1; \
	status=$$?; \
	log=build/tune/spec/tune/tt/run.log; \
	echo; echo "== summary (extracted posy_wave_series in L1 and L3, tt) =="; \
	for figure in code f3db_khz noise_uvrms power_mw; do \
	    grep -m1 "^$$figure = " $$log 2>/dev/null || echo "$$figure: not measured"; \
	done; \
	echo "run time = $$(( ($$(date +%s) - start) / 60 )) min"; \
	echo "full log: build/tune.log and $$log"; \
	exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: packages
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and any that ends SIGNOFF FAIL fails the target
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

crossings: all
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS) --out build/crossings --report doc/crossings.md --oob-code $(OOB_CODE)

# ------------------------------------------------------------------------------
# Parameters of the logic bench, remade by hand after a block change
# ------------------------------------------------------------------------------
# The model bench's block runs at tt write model.params, which the logic bench
# reads from tests/cases/ under a header line that names this target.

MODEL_PARAMS := tests/cases/model_tt.params

model-params: all
	signoff sim $(CONFIG) model --corner tt --samples 0 --out build/model_params -j 1
	{ echo "# Generated by make model-params (scripts/posy_model.py in signoff sim $(CONFIG) model --corner tt); do not edit"; \
	  cat build/model_params/spec/model/tt/model.params; } > $(MODEL_PARAMS)

# ------------------------------------------------------------------------------
# Records of the datasheet, outside CI
# ------------------------------------------------------------------------------
# A run whose summary is in build/records is not run again, so the long
# search under a tone runs once; remove build/records to run everything.

records: all
	$(PYTHON) scripts/records.py --config $(RECORDS) --out build/records --report doc/records.md \
	    --data doc/data --jobs $(RECORDS_JOBS) --steps-from $(STEPS_FROM)

# ------------------------------------------------------------------------------
# Datasheet, from a sign-off run's values
# ------------------------------------------------------------------------------
# make datasheet RUN_NOTE="the clean-clone run of commit abc1234" copies the
# values of SIGNOFF_RUN and remakes doc/datasheet.md and its plots.

SIGNOFF_RUN ?= build/signoff/posy_ladder
RUN_NOTE    ?= the sign-off run in $(SIGNOFF_RUN)

datasheet:
	@dpkg -s python3-matplotlib >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive \
	    apt-get install -y -qq --no-install-recommends python3-matplotlib >/dev/null; }
	test -f $(SIGNOFF_RUN)/spec/values.csv
	{ echo "# copied by make datasheet from $(SIGNOFF_RUN)/spec/values.csv, $(RUN_NOTE)"; \
	  cat $(SIGNOFF_RUN)/spec/values.csv; } > doc/data/values.csv
	$(PYTHON) scripts/datasheet.py --values doc/data/values.csv --template doc/datasheet.in.md \
	    --out doc/datasheet.md --set run="$(RUN_NOTE)" \
	    --set generated="This file is generated by make datasheet (scripts/datasheet.py) from doc/datasheet.in.md and the values of $(RUN_NOTE); edit the template, not this file."
	$(PYTHON) scripts/datasheet_plots.py --data doc/data --out doc/plots

clean:
	rm -rf build
