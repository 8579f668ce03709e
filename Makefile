# sikpa build, typical run and tests
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Python environment of the build, remade whenever requirements.txt changes. The benches that
# signoff starts call python3 from the PATH, so the environment's bin is exported ahead of it.
VENV := build/venv
VENV_STAMP := $(VENV)/requirements.txt
HOST_PATH := $(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))
export PATH := $(CURDIR)/$(VENV)/bin:$(HOST_PATH)
PYTHON := python3

.PHONY: all build venv lines seq typical test unit signoff committed twotone-sweep driver-sweep stage-sweep crossings mismatch s22-mismatch compress-mismatch efficiency layout layout-png clean

all: build typical

build: venv lines seq layout

venv: $(VENV_STAMP)

# python3 here is the host's, so that a half-made environment is never used to make the next one
$(VENV_STAMP): requirements.txt
	rm -rf $(VENV)
	PATH='$(HOST_PATH)' python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-cache-dir -r requirements.txt
	cp requirements.txt $@

lines: build/cells/lines.sp

build/cells/lines.sp: lines/lines.toml lines/scpw.py | $(VENV_STAMP)
	$(PYTHON) lines/scpw.py lines/lines.toml -o $@

# sequencer: Icarus build for d_cosim, and the gate netlist on the kit's cells
seq: build/seq/sequencer.vvp build/seq/sequencer_gates.sp

build/seq/sequencer.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

build/seq/sequencer_synth.json: rtl/sequencer.sv rtl/synth.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/sequencer_synth.log -c rtl/synth.tcl

build/seq/sequencer_gates.sp: build/seq/sequencer_synth.json rtl/gates2spice.py | $(VENV_STAMP)
	$(PYTHON) rtl/gates2spice.py $< -o $@ --subckt sequencer_gates --ports clk rst_n en cb_en bias_en ready

# typical run of the amplifier, with its table
typical: build
	signoff sim signoff/sikpa.toml sparam compress dcpower system --corner tt
	@cat build/signoff/sikpa.sim.sparam+compress+dcpower+system/spec/table.md

test: build unit signoff

unit: build
	$(PYTHON) -m unittest discover -s tests -v

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Records name the commit that they ran on, so they start only from a committed tree. Each is
# written in build/ first, so that the record being replaced never counts as a change.
committed:
	@git diff --quiet HEAD -- || { echo "make: the tree holds changes; records run only on a committed tree" >&2; exit 1; }

# The longer two-tone sweep; its record is committed, failed runs too.
twotone-sweep: build committed
	$(PYTHON) -B -m benches.twotone_sweep doc/records/twotone_sweep.md

# Driver-only drive sweep at slow into the real interstage, kept as a record beside compress.
# Failed runs are recorded too.
driver-sweep: build committed
	$(PYTHON) -B -m benches.driver_sweep record doc/records/driver_sweep.md

# Output stage alone: drive sweeps across quiescent current, base feed and load at slow and tt,
# from its schematic with an ideal bias and load; its record is committed, failed runs too.
stage-sweep: build committed
	$(PYTHON) -B -m benches.stage_sweep record doc/records/stage_sweep.md

# Crossings of the specification's ranges, outside CI: each corner of benches/crossings.toml runs
# the benches below; its record is committed, misses and failed runs too. Run with -j2.
CROSSINGS := slow_cold_2v1 fast_hot_1v9 ss_bcs ff_wcs ff_wcs_hot
CROSSING_BENCHES := sparam bias standoff ring dcpower pdown wake sleep system compress

crossings: build committed
	rm -rf build/crossings
	mkdir -p build/crossings
	cat signoff/sikpa.toml benches/crossings.toml > build/crossings/crossings.toml
	$(MAKE) $(CROSSINGS:%=build/crossings/%.log)
	benches/crossings_record.sh $(CROSSINGS) > build/crossings/record.md; status=$$?; \
		cp build/crossings/record.md doc/records/crossings.md; exit $$status

build/crossings/%.log:
	-signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 -j 2 \
		--out build/crossings/$* > $@ 2>&1; echo "exit status $$?" >> $@

# Spread of the stage currents over 100 mismatch samples at tt, core extracted, for two seeds,
# outside CI; its record is committed, misses too.
MISMATCH_SEEDS := 23 7

mismatch: build committed
	rm -rf build/mismatch
	mkdir -p build/mismatch
	cat signoff/sikpa.toml benches/mismatch.toml > build/mismatch/mismatch.toml
	$(MAKE) $(MISMATCH_SEEDS:%=build/mismatch/seed_%.log)
	benches/mismatch_record.sh $(MISMATCH_SEEDS) > build/mismatch/record.md; status=$$?; \
		cp build/mismatch/record.md doc/records/bias_mismatch.md; exit $$status

build/mismatch/seed_%.log:
	-signoff sim build/mismatch/mismatch.toml bias --corner tt --samples 100 --seed $* -j 4 \
		--out build/mismatch/seed_$* > $@ 2>&1; echo "exit status $$?" >> $@

# S22 over 30 mismatch samples at tt, core and driver extracted, outside CI; its record is
# committed, misses too.
S22_SEED := 23

s22-mismatch: build committed
	rm -rf build/s22_mismatch
	mkdir -p build/s22_mismatch
	cat signoff/sikpa.toml benches/s22_mismatch.toml > build/s22_mismatch/s22_mismatch.toml
	-signoff sim build/s22_mismatch/s22_mismatch.toml sparam --corner tt --samples 30 --seed $(S22_SEED) -j 4 \
		--out build/s22_mismatch/seed_$(S22_SEED) > build/s22_mismatch/seed_$(S22_SEED).log 2>&1; \
		echo "exit status $$?" >> build/s22_mismatch/seed_$(S22_SEED).log
	benches/s22_mismatch_record.sh $(S22_SEED) > build/s22_mismatch/record.md; status=$$?; \
		cp build/s22_mismatch/record.md doc/records/s22_mismatch.md; exit $$status

# Compression at slow over 8 mismatch samples, core and driver extracted, outside CI; its record is
# committed, misses too.
compress-mismatch: build committed
	rm -rf build/compress_mismatch
	mkdir -p build/compress_mismatch
	cat signoff/sikpa.toml benches/compress_mismatch.toml > build/compress_mismatch/compress_mismatch.toml
	-signoff sim build/compress_mismatch/compress_mismatch.toml compress --corner slow --samples 8 -j 2 \
		--out build/compress_mismatch/run > build/compress_mismatch/run.log 2>&1; \
		echo "exit status $$?" >> build/compress_mismatch/run.log
	benches/compress_mismatch_record.sh > build/compress_mismatch/record.md; status=$$?; \
		cp build/compress_mismatch/record.md doc/records/compress_mismatch.md; exit $$status

# Efficiency attempts: the design and each patch of benches/attempts/ on a copy of the committed
# tree, outside CI; its record is committed, misses too. Run with -j2. The attempts change the
# core's schematic and not its drawing, so they simulate the core from its schematic, and
# design_core_schematic is the design on that same footing; design itself is simulated as in CI.
ATTEMPTS := $(basename $(notdir $(wildcard benches/attempts/*.patch)))

efficiency: build committed
	rm -rf build/efficiency
	mkdir -p build/efficiency
	$(MAKE) build/efficiency/design.log build/efficiency/design_core_schematic.log $(ATTEMPTS:%=build/efficiency/%.log)
	benches/efficiency_record.sh design design_core_schematic $(ATTEMPTS) > build/efficiency/record.md; status=$$?; \
		cp build/efficiency/record.md doc/records/efficiency.md; exit $$status

build/efficiency/design.log:
	-benches/efficiency.sh design extracted

build/efficiency/design_core_schematic.log:
	-benches/efficiency.sh design_core_schematic schematic

build/efficiency/%.log:
	-benches/efficiency.sh $* schematic benches/attempts/$*.patch

# drawn core and driver: build/layout/sikpa_core.gds and driver.gds, from the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder,
# so two builds at once (the planted faults' copies) get a folder of their own each.
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp klayout -zz -r layout/core.py

# doc/layout_core.png is drawn from build/layout/sikpa_core.gds
layout-png: layout
	TMPDIR=$(CURDIR)/build/layout/tmp klayout -zz -r layout/picture.py

clean:
	rm -rf build

# Touchstone files of the awake amplifier at each locked corner, and the datasheet's plots from
# them and from the model bench's records in build/model/ (make model-params).
.PHONY: touchstone plots
TOUCHSTONE_CONFIG ?= signoff/sikpa.toml
TOUCHSTONE_CORNERS := tt slow slow_cold fast

touchstone: build
	rm -rf build/touchstone
	signoff sim $(TOUCHSTONE_CONFIG) sparam --corner $$(echo $(TOUCHSTONE_CORNERS) | tr ' ' ,) --samples 0 -j 2 \
		--out build/touchstone/runs
	$(PYTHON) -B -m benches.touchstone build/touchstone/runs $(TOUCHSTONE_CORNERS) -o build/touchstone \
		--config $(TOUCHSTONE_CONFIG)

plots: venv
	$(PYTHON) -B -m doc.plots.plots

# Real-number model: the model bench at each corner, two corners at a time, into build/model/CORNER/.
# The parameter files that it writes are copied into model/params/, where they are committed.
MODEL_CONFIG ?= signoff/sikpa.toml
MODEL_CORNERS := tt slow slow_cold fast

.PHONY: model-params

model-params: build
	$(MAKE) -j2 $(MODEL_CORNERS:%=model-params-%)

model-params-%:
	signoff sim $(MODEL_CONFIG) model --corner $* --samples 0 --out build/model/$*/run
	cp build/model/$*/run/spec/model/$*/$*.svh model/params/$*.svh
	cp build/model/$*/run/spec/model/$*/amam_transistor.csv build/model/$*/run/spec/model/$*/amam_model.csv \
		build/model/$*/run/spec/model/$*/wake_transistor.csv build/model/$*/run/spec/model/$*/wake_model.csv build/model/$*/

# sequencer through the stock ORFS flow into build/flow, and doc/sequencer_routed.png from it
.PHONY: sequencer-flow sequencer-png

sequencer-flow:
	flow/run.sh build/flow

sequencer-png: sequencer-flow
	$(PYTHON_EXE) flow/picture.py build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds doc/sequencer_routed.png
