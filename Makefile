# ------------------------------------------------------------------------------
# Makefile : Horvik build, unit tests and single-bench runs
# ------------------------------------------------------------------------------

SHELL   := bash
PYTHON  ?= python3
CONFIG  := signoff/horvik.toml
CORNER  ?= tt
BUILD   := build

.PHONY: all rtl control reset test slicer offset trim startup delay signoff clean

all: rtl

# ------------------------------------------------------------------------------
# Controller and co-simulation images
# ------------------------------------------------------------------------------

IVERILOG := iverilog -g2012
CTRL     := rtl/horvik_ctrl.sv
IMAGES   := $(addprefix $(BUILD)/rtl/,horvik_slicer_logic.vvp horvik_slicer_logic_tb.vvp \
                                      horvik_ctrl_tb.vvp horvik_ctrl_reset_tb.vvp)

rtl: $(IMAGES)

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

# controller test with a behavioural comparator, and the reset test
control: $(BUILD)/rtl/horvik_ctrl_tb.vvp
	vvp -n $<

reset: $(BUILD)/rtl/horvik_ctrl_reset_tb.vvp
	vvp -n $<

# ------------------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# One bench at one corner while designing
# ------------------------------------------------------------------------------

slicer offset trim startup delay: rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Whole sign-off
# ------------------------------------------------------------------------------

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
