# ------------------------------------------------------------------------------
# Makefile : Horvik build, unit tests and single-bench runs
# ------------------------------------------------------------------------------

SHELL   := bash
PYTHON  ?= python3
CONFIG  := signoff/horvik.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all setup rtl control reset test fit table balanced decision_noise noise_check layout rules pictures slicer offset trim startup delay drift drift_mc model dac_temp dac_mc crossings datasheet threshold controller_corners slow_time hold_range flow signoff clean

all: rtl layout

# Python packages that the measurements and tests import
setup: $(BUILD)/.setup

$(BUILD)/.setup:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q numpy pytest matplotlib
	@touch $@

# ------------------------------------------------------------------------------
# Controller and co-simulation images
# ------------------------------------------------------------------------------

IVERILOG := iverilog -g2012
CTRL     := rtl/horvik_ctrl.sv
MODEL    := model/horvik_slicer_model.sv
IMAGES   := $(addprefix $(BUILD)/rtl/,horvik_slicer_logic.vvp horvik_slicer_logic_tb.vvp \
                                      horvik_ctrl_tb.vvp horvik_ctrl_reset_tb.vvp \
                                      horvik_model_tb.vvp horvik_ctrl_model_tb.vvp)

GATES    := $(BUILD)/rtl/horvik_ctrl_gates
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

rtl: $(IMAGES) $(GATES).spice

$(BUILD)/rtl/horvik_slicer_logic.vvp: $(CTRL) tb/horvik_slicer_logic.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s horvik_slicer_logic -o $@ $^

$(BUILD)/rtl/horvik_slicer_logic_tb.vvp: $(CTRL) tb/horvik_slicer_logic.sv tb/horvik_slicer_logic_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s horvik_slicer_logic_tb -o $@ $^

$(BUILD)/rtl/horvik_ctrl_tb.vvp: $(CTRL) tb/horvik_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s horvik_ctrl_tb -o $@ $^

$(BUILD)/rtl/horvik_ctrl_reset_tb.vvp: $(CTRL) tb/horvik_ctrl_reset_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s horvik_ctrl_reset_tb -o $@ $^

# Controller as the stock flow builds it, clock tree included, for its supply current
# in the slicer bench. Without the tree one weak gate drove all 21 flip-flops, and
# the slow clock edge let data race through them in SPICE.
$(GATES).v: $(CTRL) flow/config.mk flow/horvik_ctrl.sdc flow/run_flow.py
	@mkdir -p $(@D)
	$(PYTHON) flow/run_flow.py --work $(BUILD)/rtl/flow > $(GATES).log
	cp $(BUILD)/rtl/flow/results/ihp-sg13g2/horvik_ctrl/base/6_final.v $@

$(GATES).spice: $(GATES).v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py --top horvik_ctrl --wire-load 1f $< $(STDCELLS) $@

$(BUILD)/rtl/horvik_model_tb.vvp: $(CTRL) $(MODEL) tb/horvik_model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s horvik_model_tb -o $@ $^

$(BUILD)/rtl/horvik_ctrl_model_tb.vvp: $(CTRL) $(MODEL) tb/horvik_ctrl_model_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s horvik_ctrl_model_tb -o $@ $^

# controller bench around the model, and the reset test
control: $(BUILD)/rtl/horvik_ctrl_model_tb.vvp
	vvp -n $<

reset: $(BUILD)/rtl/horvik_ctrl_reset_tb.vvp
	vvp -n $<

# ------------------------------------------------------------------------------
# Balanced method: kit fit by pair benches, then the per-pair table
# ------------------------------------------------------------------------------

fit:
	$(PYTHON) sizing/fit.py

table:
	$(PYTHON) sizing/balanced.py --table sizing/pair_table.md

# method against per-pair Monte Carlo of the extracted comparator, tt only
balanced: setup layout
	signoff sim $(CONFIG) balanced --corner tt --samples 0

# noise of one decision along the trajectory, an estimate, and its check by
# seeded transient noise, about 20 core-minutes on two cores
decision_noise: setup layout
	signoff sim $(CONFIG) decision_noise --corner $(CORNER) --samples 0

noise_check: setup layout
	signoff sim $(CONFIG) noise_check --corner $(CORNER) --samples 0

# ------------------------------------------------------------------------------
# Layout of the core: comparator, SR latch, input switches
# ------------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_CELLS     := horvik_comparator horvik_sr_latch horvik_input_switch
CORE_GDS       := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(CORE_CELLS)))

layout: $(CORE_GDS)

$(CORE_GDS) &: layout/horvik_layout.py
	$(KLAYOUT_PYTHON) layout/horvik_layout.py $(BUILD)/gds

# views of the built layouts for the datasheet
pictures: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/pictures.py $(BUILD)/gds doc

# LU.b and wide-line spacing on the built GDS, all blocks or RULES_CELLS,
# checked against the subcircuits of NETLIST when it is given
RULES_CELLS ?= $(CORE_CELLS)
NETLIST     ?=

rules: $(CORE_GDS)
	$(KLAYOUT_PYTHON) layout/rules.py $(if $(NETLIST),--netlist $(NETLIST)) \
	    $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(RULES_CELLS)))

# ------------------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------------------

# The GDS is built here too, because sign-off follows the tests.
test: setup rtl layout
	PYTHON_EXE=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# One bench at one corner while designing
# ------------------------------------------------------------------------------

slicer offset trim startup delay drift: setup rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# residual at 70 C after a trim at 0 C, the three seeds of its row
drift_mc: setup layout
	signoff sim $(CONFIG) drift --corner $(CORNER) --samples 3 -j 2

# model parameters and code against the transistors, the three seeds of its row
model: setup rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 3 -j 3

# ------------------------------------------------------------------------------
# Longer runs outside CI, results recorded in doc/
# ------------------------------------------------------------------------------

# DAC step at both ends of the temperature range and at 27 C
dac_temp:
	signoff sim $(CONFIG) dac_step --corner $(CORNER) --at temp=0,27,70 --samples 0 -j 2

# largest DAC step over 20 mismatch samples at the fast corner
dac_mc:
	signoff sim $(CONFIG) dac_step --corner fast --samples 20 -j 2

# each block's shortest bench at the crossings of benches/crossings.toml, and the
# trim range at the ends of the VCM range
CROSSINGS := ss_hot,ff_cold_low,ff_cold,tt_wcs,tt_bcs,ss_bcs,ff_wcs

crossings: setup rtl layout
	@mkdir -p $(BUILD)/crossings
	set -o pipefail; signoff sim benches/crossings.toml startup dac_step delay --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out $(BUILD)/crossings/blocks 2>&1 | tee $(BUILD)/crossings/blocks.txt
	set -o pipefail; signoff sim benches/crossings.toml trim --corner slow,fast --at vcm=0.5,0.75 --samples 0 -j 4 \
	  --out $(BUILD)/crossings/vcm 2>&1 | tee $(BUILD)/crossings/vcm.txt

# datasheet runs and plots; the offset histogram and the calibration waveform
# come from the last whole sign-off run in build/signoff/horvik
DATASHEET := $(BUILD)/datasheet

datasheet: setup rtl layout
	signoff sim $(CONFIG) trim --corner tt --at temp=0,27,70 --samples 0 -j 3 --out $(DATASHEET)/trim
	signoff sim $(CONFIG) delay --corner slow --at overdrive=0.1m,0.3m,1m,3m,10m --samples 0 -j 3 \
	  --out $(DATASHEET)/delay
	signoff sim $(CONFIG) startup power kickback noise --corner tt,slow,fast --samples 0 -j 3 \
	  --out $(DATASHEET)/blocks
	$(PYTHON) doc/plots.py $(BUILD)/signoff/horvik $(DATASHEET) doc

# threshold transfer at the three corners without mismatch, and its plot
threshold: setup
	signoff sim $(CONFIG) dac_step --corner tt,slow,fast --samples 0 -j 3 --out $(DATASHEET)/threshold
	$(PYTHON) doc/plots.py --threshold-only $(BUILD)/signoff/horvik $(DATASHEET) doc

# controller copy at slow and fast, which the sign-off runs at tt only, driven by
# the waves of mismatch sample CONTROLLER_SAMPLE of the last whole sign-off's
# slicer runs; about 10 core-minutes a corner, both at once
SLICER_RUNS       := $(BUILD)/signoff/horvik/spec/slicer
CONTROLLER_SAMPLE ?= 1

controller_corners:
	for run in slow:1.08 fast:1.32; do \
	  corner=$${run%:*}; folder=$(SLICER_RUNS)/$${corner}_sample_$(CONTROLLER_SAMPLE); \
	  HOME=$(abspath $(BUILD)/signoff/horvik/spice) SIGNOFF_DIR=$$folder SIGNOFF_VDD=$${run#*:} \
	    SIGNOFF_CORNER=$$corner $(PYTHON) benches/slicer_measure.py --copy-corners $$corner \
	    > $$folder/controller_figures.txt 2> $$folder/controller_figures.log & \
	done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
	for corner in slow fast; do folder=$(SLICER_RUNS)/$${corner}_sample_$(CONTROLLER_SAMPLE); \
	  echo "$$corner, sample $(CONTROLLER_SAMPLE):"; cat $$folder/controller_figures.log $$folder/controller_figures.txt; \
	done; exit $$status

# residual of a held trim over the supply and VCM ranges at tt, six seeds of
# signoff's draw HOLD_DRAW (1 is the default draw), figures and core time in
# build/hold_range.txt, or build/hold_range_drawN.txt for another draw; six
# seeds carry about 30 % of sampling error in an rms, so the README's record
# adds draws 2 to 4
HOLD_DRAW ?= 1
HOLD_OUT  := $(BUILD)/hold_range$(if $(filter-out 1,$(HOLD_DRAW)),_draw$(HOLD_DRAW))

hold_range: setup layout
	@mkdir -p $(BUILD)
	set -o pipefail; /usr/bin/time -f "hold_range: %U s user, %e s wall" \
	  signoff sim $(CONFIG) hold_range --corner tt --samples 6 $(if $(filter-out 1,$(HOLD_DRAW)),--seed $(HOLD_DRAW)) \
	  -j 2 --out $(HOLD_OUT) 2>&1 | tee $(HOLD_OUT).txt

# core time of one slicer run at the slow corner, without mismatch
slow_time: setup rtl layout
	/usr/bin/time -f "slicer slow: %U s user, %e s wall" signoff sim $(CONFIG) slicer --corner slow --samples 0

# ------------------------------------------------------------------------------
# Controller through the stock OpenROAD flow
# ------------------------------------------------------------------------------

# slow and fast corners in one run, about one core-minute
flow:
	$(PYTHON) flow/run_flow.py

# ------------------------------------------------------------------------------
# Whole sign-off
# ------------------------------------------------------------------------------

signoff: setup rtl layout
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
