BUILD := build
LOGIC := $(BUILD)/logic

HD_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

SEQUENCER_RTL   := rtl/gmc_sequencer.sv
SEQUENCER_COSIM := $(LOGIC)/gmc_sequencer_cosim.so
SEQUENCER_JSON  := $(LOGIC)/gmc_sequencer_gates.json
SEQUENCER_GATES := $(LOGIC)/gmc_sequencer_gates.spice

CONFIG := signoff/alk_gmc_baseband.toml

.PHONY: all logic typ test test-logic test-measure corners core model sweeps review-runs datasheet-plots clean

all: logic

# MAIN JOB
typ: logic
	signoff sim $(CONFIG) ac twotone noise wakeup --corner tt --samples 0 --out $(BUILD)/typ

test: test-logic test-measure

test-measure:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

review-runs: logic
	bash scripts/review_runs.sh $(RECORDS)

# The plots need matplotlib, which goes into a virtual environment of its own.
datasheet-plots: logic
	signoff sim doc/records/review.toml response --corner tt,ss_cold,ff_hot --samples 0 --out $(BUILD)/datasheet/response
	signoff sim $(CONFIG) twotone --corner tt --samples 0 --out $(BUILD)/datasheet/twotone
	test -x $(BUILD)/venv/bin/python || python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/python -m pip install -q matplotlib
	$(BUILD)/venv/bin/python scripts/plot_datasheet.py

corners core model sweeps:
	@echo "make $@: not built yet"
	@exit 1

clean:
	rm -rf $(BUILD)

# LOGIC
logic: $(SEQUENCER_COSIM) $(SEQUENCER_GATES)

test-logic:
	sh tests/sequencer_random_start.sh $(SEQUENCER_RTL) $(LOGIC)/test

# vlnggen builds in its working directory and exits 0 when Verilator fails,
# so the old library is removed first and the new one checked for.
$(SEQUENCER_COSIM): rtl/gmc_sequencer_cosim.v $(SEQUENCER_RTL)
	@mkdir -p $(LOGIC)
	rm -rf $@ $(LOGIC)/gmc_sequencer_cosim_obj_dir
	cd $(LOGIC) && ngspice vlnggen $(abspath $^) < /dev/null > gmc_sequencer_cosim.log 2>&1; \
	  test -f $(@F) || { tail -n 20 gmc_sequencer_cosim.log; echo "vlnggen did not build $@"; exit 1; }

$(SEQUENCER_JSON): rtl/gmc_sequencer_synth.tcl $(SEQUENCER_RTL)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp GATES_JSON=$@ yosys -q -l $(LOGIC)/gmc_sequencer_synth.log -c rtl/gmc_sequencer_synth.tcl

$(SEQUENCER_GATES): $(SEQUENCER_JSON) scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< --cells $(HD_CELLS)/spice/sky130_fd_sc_hd.spice \
	  --top gmc_sequencer --subckt gmc_sequencer_gates \
	  --ports "clk pd bias_en ldo_en clamp ready" --supplies "vdd vss" --output $@
