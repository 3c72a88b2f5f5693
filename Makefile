BUILD := build

# the project's Python environment, made from requirements.txt on first use
# Its bin folder goes first on PATH, so the benches' own python3 commands run in it too. The
# Python that makes it is looked up without that folder, because the rule deletes it first.
VENV := $(CURDIR)/$(BUILD)/venv
SYSTEM_PYTHON := $(shell PATH='$(subst $(VENV)/bin:,,$(PATH))' command -v python3)
PYTHON := $(VENV)/bin/python3
VENV_READY := $(VENV)/.requirements
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all venv rtl seq stimuli layout test check typ tables plots clean

all: venv rtl seq stimuli layout

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "make: no python3 on PATH; install the package python3" >&2; exit 1; }
	@$(SYSTEM_PYTHON) -c 'import venv, ensurepip' 2>/dev/null || { \
		echo "make: $(SYSTEM_PYTHON) has no venv module; install the package python3-venv" >&2; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# sequencer for d_cosim, with the kit's cell models for its clock gate
# Icarus warns about the models' timing paths, so its messages go to a log.
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

rtl: $(BUILD)/rtl/wake_seq.vvp

$(BUILD)/rtl/wake_seq.vvp: rtl/wake_seq.sv rtl/wake_seq_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s wake_seq_cosim rtl/wake_seq_cosim.sv rtl/wake_seq.sv \
		$(CELL_VERILOG) 2> $@.log || { cat $@.log; exit 1; }

# sequencer gate netlist from the flow's synthesis, and its SPICE on the kit's cells
SEQ_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/wake_seq/base
seq: $(BUILD)/seq/wake_seq.v $(BUILD)/seq/wake_seq.sp

$(BUILD)/seq/wake_seq.v: rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc
	mkdir -p $(@D)
	rm -rf $(BUILD)/flow
	PLACO_ROOT=$(CURDIR) $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(BUILD)/flow synth > $(@D)/synth.log 2>&1 || { tail -40 $(@D)/synth.log; exit 1; }
	cp $(SEQ_RESULTS)/1_2_yosys.v $@

$(BUILD)/seq/wake_seq.sp: $(BUILD)/seq/wake_seq.v scripts/seq_spice.py | $(VENV_READY)
	$(PYTHON) scripts/seq_spice.py $< $@

# phase sources from the signal component separator
STIMULI := outphase wake null pdentry model single modes
stimuli: $(STIMULI:%=$(BUILD)/stimuli/%.sp)

$(BUILD)/stimuli/outphase.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:0,75n:60 --stop 105n --periods 8

$(BUILD)/stimuli/wake.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:0 --stop 85n

$(BUILD)/stimuli/null.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:0,15n:90 --stop 30n --periods 5

$(BUILD)/stimuli/pdentry.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:0 --stop 130n

$(BUILD)/stimuli/single.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:0 --stop 110n --periods 8

$(BUILD)/stimuli/modes.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:60 --stop 140n --periods 8

$(BUILD)/stimuli/model.sp: placo/scs.py Makefile | $(VENV_READY)
	$(PYTHON) -m placo.scs $@ --segments 0:0,75n:30,95n:60,115n:75 --stop 135n --periods 8

# the drawn cells; the kit's PCells are made with its KLayout Python
LAYOUT_SOURCES := layout/core.py layout/geometry.py layout/write.py layout/pcells.py \
	circuits/core.sp circuits/drv.sp circuits/pa_stage.sp
DECAP_SOURCES := layout/pa_decap.py layout/geometry.py layout/write.py layout/pcells.py circuits/pa_decap.sp
layout: $(BUILD)/layout/core.gds $(BUILD)/layout/core.spice $(BUILD)/layout/pa_decap.gds $(BUILD)/layout/pa_decap.spice

$(BUILD)/layout/core.gds: $(LAYOUT_SOURCES) | $(VENV_READY)
	$(PYTHON) layout/core.py $@

# Magic's extraction through the sign-off tool, with each device's fingers merged back into
# one instance so the whole-circuit benches run at the schematic's speed
$(BUILD)/layout/core.spice: $(BUILD)/layout/core.gds layout/merge.py layout/extract.toml | $(VENV_READY)
	rm -f $@
	signoff extract layout/extract.toml core
	$(PYTHON) layout/merge.py $(BUILD)/extracted/core.spice $@

# the output pairs' decoupling, its MIM units and resistors merged the same way
$(BUILD)/layout/pa_decap.gds: $(DECAP_SOURCES) | $(VENV_READY)
	$(PYTHON) layout/pa_decap.py $@

$(BUILD)/layout/pa_decap.spice: $(BUILD)/layout/pa_decap.gds layout/merge.py layout/pa_decap_extract.toml | $(VENV_READY)
	rm -f $@
	signoff extract layout/pa_decap_extract.toml pa_decap
	$(PYTHON) layout/merge.py $(BUILD)/extracted/pa_decap.spice $@

test: all
	$(PYTHON) -m pytest -q tests

# every sign-off configuration; each prints its verdict on its last line
CONFIGS := signoff/core.toml signoff/pa_decap.toml signoff/placo.toml
check: test
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the whole amplifier at typical, with its figures and rows
typ: all
	signoff sim signoff/placo.toml outphase --corner typ

# each block's shortest bench once at the crossings of the ranges, outside CI
# Every figure printed lands in build/crossings/figures.txt, misses too, and the target then
# fails if any run or row did.
CROSSING_BENCHES := rxstart rxloop branch combiner pd outphase
CROSSING_CORNERS := slow_cold_bcs,fast_hot_1v0,fast_hot_wcs

.PHONY: crossings
crossings: all
	mkdir -p $(BUILD)/crossings
	signoff sim crossings/placo-crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 -j 2 --out $(BUILD)/crossings/signoff > $(BUILD)/crossings/sim.log 2>&1; \
	status=$$?; \
	cat $(BUILD)/crossings/sim.log; \
	{ date -u +'%Y-%m-%d %H:%M UTC'; \
	  grep -H -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+( +(from|at)=.*)? *$$' \
	    $(BUILD)/crossings/signoff/spec/*/*/*.log \
	  | sed 's|^$(BUILD)/crossings/signoff/spec/||; s|/[a-z]*\.log:| |; s|/| |; s| *= *| = |; s| *$$||'; \
	} > $(BUILD)/crossings/figures.txt; \
	exit $$status

# power-down current long after the ramp at fast_hot, outside CI (about 55 CPU-minutes a run)
# precharge=0 repeats the pd bench from the ramp, and precharge=1 starts the drains and the
# switched rails at the voltages where their leakage balances, which the ramp alone reaches only
# after tens of microseconds. The schematic is used because the balance fixture instantiates
# drv and pa_stage, which the merged extraction of core does not keep.
.PHONY: pd-settle
pd-settle: venv seq
	signoff sim benches/long/pd_settle.toml pd_settle --corner fast_hot --at precharge=0,1 \
		--schematic -j 2 --out $(BUILD)/pd-settle

# the 90-degree null study, outside CI: each candidate of the file is redrawn, extracted and run
# in its own copy of the project under build/null-study, and the table goes into the design
# notes. ONLY=a,b reruns those candidates and keeps the others' stored figures.
.PHONY: null-study
JOBS ?= 8
null-study: all
	$(PYTHON) scripts/null_study.py study/null_candidates.toml $(if $(ONLY),--only $(ONLY)) -j $(JOBS)

tables: venv
	$(PYTHON) scripts/device_tables.py

# committed plots
plots: layout
	$(PYTHON_EXE) scripts/layout_plot.py $(BUILD)/layout/core.gds doc/core_layout.png

clean:
	rm -rf $(BUILD)
