# =============================================================================
# Makefile   Build of the generated views
# =============================================================================

PYTHON   ?= python3
YOSYS    ?= yosys

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD         := build

ifneq ($(MAKECMDGOALS),clean)
ifndef PDK_ROOT
$(error PDK_ROOT must point at the PDK installation)
endif
endif
export PDK_ROOT

.PHONY: all decoder patterns layout test check typical typical-long run-typical crossings size nodesets clean

all: decoder patterns layout

# -----------------------------------------------------------------------------
# Decoder
# -----------------------------------------------------------------------------

decoder: $(BUILD)/decoder/decoder.spice

$(BUILD)/decoder/decoder.json: rtl/decoder.sv rtl/decoder.tcl
	mkdir -p $(@D)
	BUILD=$(@D) $(YOSYS) -q -l $(@D)/yosys.log -c rtl/decoder.tcl

$(BUILD)/decoder/decoder.spice: $(BUILD)/decoder/decoder.json tools/decoder_spice.py
	$(PYTHON) tools/decoder_spice.py $< $(STDCELL_SPICE) $@

# -----------------------------------------------------------------------------
# Unit array layout
# -----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/unit_array.gds

# Magic reads any .mag left in its folder, so every drawing starts from an empty one.
$(BUILD)/layout/unit_array.gds: layout/unit_array.tcl tools/unit_array.py cells/unit_cell.spice
	rm -rf $(@D)
	mkdir -p $(@D)
	cd $(@D) && OUTPUT=$(abspath $@) PYTHON=$(PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/unit_array.tcl) > magic.log 2>&1
	test -s $@

# -----------------------------------------------------------------------------
# Testbench code patterns
# -----------------------------------------------------------------------------

PATTERNS := $(BUILD)/patterns/settling.inc $(BUILD)/patterns/function_short.inc

patterns: $(PATTERNS)

$(BUILD)/patterns/settling.inc: benches/code_pattern.py
	mkdir -p $(@D)
	$(PYTHON) benches/code_pattern.py --codes 0,255,0,255 --start 15e-9 --period 80e-9 --output $@

# from t0 + 15 ns of function_short.sp
$(BUILD)/patterns/function_short.inc: benches/code_pattern.py Makefile
	mkdir -p $(@D)
	$(PYTHON) benches/code_pattern.py --codes 0,255,1,127,128,64,15,16,240,254 --start 35e-9 --period 40e-9 --output $@

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

JOBS ?= $(shell nproc)

# Whole-circuit and block benches, and the long pattern on its own, since its
# two ranges take about 30 minutes each, in benches/long.toml. Every bench has
# its own run folder, because signoff sim empties the folder it writes to.
TYPICAL_BENCHES := full_scale compliance settling power function_short stability startup \
                   reset_hold code_sweep mismatch_8ma mismatch_2ma unit_cell switch_driver boost_ota
LONG_BENCHES    := function_long function_long_2ma

# Every bench at the typical corner, side by side, one log each in build/typical
RUN_CONFIG ?= signoff/bias_dac.toml

typical: all
	@$(MAKE) --no-print-directory run-typical RUN_BENCHES="$(TYPICAL_BENCHES)"

typical-long: all
	@$(MAKE) --no-print-directory run-typical RUN_BENCHES="$(LONG_BENCHES)" RUN_CONFIG=benches/long.toml

run-typical:
	@mkdir -p $(BUILD)/typical
	@printf '%s\n' $(RUN_BENCHES) | xargs -P $(JOBS) -I{} sh -c \
		'signoff sim $(RUN_CONFIG) {} --corner typ --out $(BUILD)/typical/{} \
			> $(BUILD)/typical/{}.log 2>&1 || echo "{}: signoff sim exited non-zero, see $(BUILD)/typical/{}.log"'; \
	status=0; for bench in $(RUN_BENCHES); do \
		grep -E "^$$bench typ:|^row " $(BUILD)/typical/$$bench.log || { echo "$$bench: no figures"; status=1; }; \
	done; exit $$status

# Range crossings of the block benches, run once outside CI and recorded in
# doc/crossings.md, each bench and corner in a run folder of its own.
CROSSING_CORNERS := ff_low_hot ss_high_hot ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := unit_cell switch_driver boost_ota code_sweep stability

crossings: all
	@mkdir -p $(BUILD)/crossings
	@printf '%s\n' $(CROSSING_BENCHES) | xargs -P $(JOBS) -I{} sh -c \
		'for corner in $(CROSSING_CORNERS); do \
			signoff sim benches/crossings.toml {} --corner $$corner --out $(BUILD)/crossings/{}.$$corner \
				> $(BUILD)/crossings/{}.$$corner.log 2>&1 \
				|| echo "{} at $$corner: signoff sim exited non-zero"; \
		done'
	@grep -hE "^[a-z_]+ [a-z_]+:" $(BUILD)/crossings/*.log

# Unit-cell sizing, a few minutes of ngspice, rewrites tools/size_unit_cell_samples.csv
size:
	$(PYTHON) tools/size_unit_cell.py

# Start values of every node, from the operating points of full_scale at the
# three corners and of the mismatch testbenches' first sample. Rewrites
# benches/nodeset_dac.inc and benches/nodeset_mismatch.inc, which are committed.
NODESET_RUNS := $(BUILD)/nodesets/dac/spec/full_scale
# The runs start from the present values. A start value given by an
# expression for a node that is gone stops ngspice, so after a cell loses a
# node the files have to be emptied first, and the operating points then go
# through ngspice's fallbacks, which can fail.
nodesets: all
	signoff sim signoff/bias_dac.toml full_scale --corner typ,slow,fast -j 3 --out $(BUILD)/nodesets/dac
	$(PYTHON) tools/nodeset.py "$(NODESET_RUNS)/typ/run.log#1" benches/nodeset_dac.inc \
		--source "full_scale at the three corners, both ranges" --per-line 2 --keep "xdac\.|iref$$" \
		--when "vdd < 1.14 && range_sel > 0.5" "$(NODESET_RUNS)/slow/run.log#1" \
		--when "vdd < 1.14"                    "$(NODESET_RUNS)/slow/run.log#2" \
		--when "vdd > 1.26 && range_sel > 0.5" "$(NODESET_RUNS)/fast/run.log#1" \
		--when "vdd > 1.26"                    "$(NODESET_RUNS)/fast/run.log#2" \
		--when "range_sel < 0.5"               "$(NODESET_RUNS)/typ/run.log#2"
	signoff sim signoff/bias_dac.toml mismatch_8ma mismatch_2ma --corner typ --samples 2 -j 4 \
		--out $(BUILD)/nodesets/mismatch
	$(PYTHON) tools/nodeset.py "$(BUILD)/nodesets/mismatch/spec/mismatch_8ma/typ_sample_1/run.log" \
		benches/nodeset_mismatch.inc --source "the mismatch testbenches at the typical corner, sample 1" \
		--when "range_sel < 0.5" "$(BUILD)/nodesets/mismatch/spec/mismatch_2ma/typ_sample_1/run.log"

test:
	$(PYTHON) -m pytest -q tests

# Each configuration runs whole, so a failing one does not hide the next.
check: all test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
