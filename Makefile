BUILD := build
LOGIC := $(BUILD)/logic

HD_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

SEQUENCER_RTL := rtl/gmc_sequencer.sv

DIGITAL_RTL   := rtl/gmc_sequencer.sv rtl/gmc_tuner.sv rtl/gmc_digital.sv
DIGITAL_COSIM := $(LOGIC)/gmc_digital_cosim.so
DIGITAL_JSON  := $(LOGIC)/gmc_digital_gates.json
DIGITAL_GATES := $(LOGIC)/gmc_digital_gates.spice
DIGITAL_PORTS := clk pd cal loop_on $(foreach i,0 1 2 3 4 5,ftrim_pin$(i)) \
  $(foreach i,0 1 2 3 4 5,qtrim_pin$(i)) $(foreach i,0 1 2 3 4,fadj$(i)) $(foreach i,0 1 2 3,qadj$(i)) \
  mclk_a mclk_b mlevel bias_en ldo_en clamp ready master_en master_leg \
  $(foreach i,0 1 2 3 4 5,ftrim$(i)) $(foreach i,0 1 2 3 4 5,qtrim$(i)) cal_busy

CONFIG := signoff/alk_gmc_baseband.toml

.PHONY: all logic typ test test-logic test-measure corners core model model-fault sweeps review-runs datasheet-plots clean layout layout-plot

all: logic layout

# MAIN JOB
typ: logic layout
	signoff sim $(CONFIG) ac twotone noise wakeup --corner tt --samples 0 --out $(BUILD)/typ

test: test-logic test-measure

test-measure:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

review-runs: logic layout
	bash scripts/review_runs.sh $(RECORDS)

# The plots need matplotlib, which goes into a virtual environment of its own. The
# trim curves and IM3 against level are drawn from the records of make sweeps.
PLOT_JOBS ?= 2
datasheet-plots: logic layout
	signoff sim doc/records/review.toml response --corner tt,ss_cold,ff_hot --samples 0 -j $(PLOT_JOBS) --out $(BUILD)/datasheet/response
	signoff sim $(CONFIG) twotone --corner tt --samples 0 -j 1 --out $(BUILD)/datasheet/twotone
	signoff sim $(CONFIG) noise --corner tt --samples 0 -j 1 --out $(BUILD)/datasheet/noise
	signoff sim doc/records/sweeps.toml wakeup_waves --corner tt --samples 0 -j 1 --out $(BUILD)/datasheet/wakeup_waves
	test -x $(BUILD)/venv/bin/python || python3 -m venv $(BUILD)/venv
	$(BUILD)/venv/bin/python -m pip install -q matplotlib
	$(BUILD)/venv/bin/python scripts/plot_datasheet.py

# Every point is a signoff sim of its own, CORNER_JOBS at a time.
CORNER_JOBS ?= 8
corners: logic layout
	bash scripts/corners.sh -j $(CORNER_JOBS)

# The model bench at three corners, its record, and the parameter files that the
# sequencer's bench reads. The record is written also when a corner fails.
MODEL_JOBS ?= 3
model: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(MODEL_JOBS) --out $(BUILD)/model; \
	  status=$$?; python3 bench/model.py record $(BUILD)/model doc/records/model.txt model/params && exit $$status

# The planted trim ladder fault on a copy of the project, against make model's runs
model-fault: layout
	MODEL_JOBS=$(MODEL_JOBS) bash scripts/model_fault.sh

# Trim curves and IM3 against level, outside CI. Each point is a signoff sim of its
# own, SWEEP_JOBS at a time.
SWEEP_JOBS ?= 2
sweeps: logic layout
	SWEEP_JOBS=$(SWEEP_JOBS) bash scripts/sweeps.sh

clean:
	rm -rf $(BUILD)

# LAYOUT
CORE_GDS := $(BUILD)/layout/gmc_core.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 when the script stops on an error, so the old GDS is removed
# first and the log is checked as well.
layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(dir $(CORE_GDS))
	rm -f $(CORE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gmc_core.tcl < /dev/null > $(BUILD)/layout/gmc_core.log 2>&1; \
	  if test ! -f $(CORE_GDS) || grep -q -i 'error' $(BUILD)/layout/gmc_core.log; then \
	    grep -i -B 2 -A 2 'error' $(BUILD)/layout/gmc_core.log; echo "Magic did not draw $(CORE_GDS)"; exit 1; fi

core: layout
	signoff run signoff/gmc_core.toml
	signoff sim $(CONFIG) ac twotone --corner tt --samples 0 -j 2 --out $(BUILD)/layout/extracted

layout-plot: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(CORE_GDS) doc/img/gmc_core.png

# LOGIC
logic: $(DIGITAL_COSIM) $(DIGITAL_GATES)

test-logic:
	sh tests/sequencer_random_start.sh $(SEQUENCER_RTL) $(LOGIC)/test
	sh bench/logic/reset.sh

# The sequencer's checks with the model at ss_cold and tt and the tuner's
# checks with the master model, both on the digital top, and the stock
# OpenROAD flow of the digital top, as the logic and flow benches run them
.PHONY: logic-bench flow
logic-bench:
	sh bench/logic/logic.sh

flow:
	sh flow/run.sh

# vlnggen builds in its working directory and exits 0 when Verilator fails,
# so the old library is removed first and the new one checked for.
$(DIGITAL_COSIM): rtl/gmc_digital_cosim.v $(DIGITAL_RTL)
	@mkdir -p $(LOGIC)
	rm -rf $@ $(LOGIC)/gmc_digital_cosim_obj_dir
	cd $(LOGIC) && ngspice vlnggen $(abspath $^) < /dev/null > gmc_digital_cosim.log 2>&1; \
	  test -f $(@F) || { tail -n 20 gmc_digital_cosim.log; echo "vlnggen did not build $@"; exit 1; }

$(DIGITAL_JSON): rtl/gmc_digital_synth.tcl $(DIGITAL_RTL)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp GATES_JSON=$@ yosys -q -l $(LOGIC)/gmc_digital_synth.log -c rtl/gmc_digital_synth.tcl

$(DIGITAL_GATES): $(DIGITAL_JSON) scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< --cells $(HD_CELLS)/spice/sky130_fd_sc_hd.spice \
	  --top gmc_digital --subckt gmc_digital_gates \
	  --ports "$(DIGITAL_PORTS)" --supplies "vdd vss" --output $@

# TUNING LOOP RECORDS
# Whole calibrations on transistors with the digital top in d_cosim at tt, from
# the static codes and from pins 0/0, and at the corners of TUNE_CORNERS, the
# tune bench at each corner, and the per-part trims over TUNE_SAMPLES mismatch
# samples, TUNE_JOBS at a time, outside CI.
TUNE_SAMPLES ?= 10
TUNE_JOBS ?= 4
TUNE_CORNERS ?=
.PHONY: tune
tune: logic layout
	TUNE_SAMPLES=$(TUNE_SAMPLES) TUNE_JOBS=$(TUNE_JOBS) TUNE_CORNERS="$(TUNE_CORNERS)" bash scripts/tune.sh
