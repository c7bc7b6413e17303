# ------------------------------------------------------------------------
# Makefile    simulation, tests and sign-off of cunning_hold
# ------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/cunning_hold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_027C_1v80
SFDR_RUN = build/signoff/cunning_hold.sim.sfdr/spec/sfdr/$(CORNER)
SETTLE_CORNER ?= ss_100C_1v71_rhi
SETTLE_RUN    = build/settle-png/spec/settle/$(SETTLE_CORNER)
JOBS    ?= $(shell nproc)

# crossings of the specification's ranges, run outside CI
CROSSINGS       := ff_100C_1v71_rlo,ff_100C_1v89_rhi,ss_000C_1v71_rhi,sf_027C_1v80,fs_027C_1v80
CROSSING_BENCH  := function sfdr settle feedthrough droop offset gm bias_loop startup power testmux forced_hold stress
STRESS_CROSSING := ss_000C_1v89_rhi

MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim settle-png test test-steps pytest layout layout-png signoff pending clean crossings mismatch corners-doc ctrl-image \
        pair-skew-fault

# main job: SFDR at one corner, with its spectrum
sim: layout
	signoff sim $(CONFIG) sfdr --corner $(CORNER)
	SIGNOFF_DIR=$(SFDR_RUN) $(PYTHON) -m measure.sfdr --plot doc/sfdr_spectrum.png \
	    --title "held output spectrum, extracted core, $(CORNER)"

# settling waveforms at the slowest corner
settle-png: layout
	signoff sim $(CONFIG) settle --corner $(SETTLE_CORNER) --out build/settle-png
	SIGNOFF_DIR=$(SETTLE_RUN) $(PYTHON) -m measure.settle --plot doc/settle_waveform.png \
	    --title "full-scale steps on the hold nodes, extracted core, $(SETTLE_CORNER)"

# CPU minutes of the whole test and the run time of each bench, printed at its
# end; the ledger returns the exit status of the steps
test:
	$(PYTHON) runs/ledger.py --runs build/signoff -- $(MAKE) test-steps

test-steps: pytest layout ctrl-image signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# drawn core, rebuilt from nothing each time
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/th_sampler.tcl \
	    < /dev/null > magic.log 2>&1
	@if grep -q "Error parsing" build/layout/magic.log || ! test -s build/layout/th_sampler.gds; then \
	    tail -5 build/layout/magic.log; echo "layout: th_sampler was not built"; exit 1; fi
	@grep "bounding box" build/layout/magic.log

layout-png: layout
	klayout -zz -r layout/th_sampler_png.py -rd gds=build/layout/th_sampler.gds \
	    -rd png=doc/th_sampler_layout.png

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# every transistor row's bench at the crossings, and stress at the highest boost ratio
# Both runs are made even when the first misses a row, and the target fails if either did.
crossings: layout ctrl-image
	@mkdir -p build && git describe --always --dirty > build/crossings.revision
	@status=0; \
	signoff sim runs/crossings.toml $(CROSSING_BENCH) --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings || status=1; \
	signoff sim runs/crossings.toml stress --corner $(STRESS_CROSSING) -j $(JOBS) \
	    --out build/crossings_stress || status=1; \
	exit $$status

# offset over 300 samples, SFDR of the channel and of the pair over 20 and the
# sampling instant over 30, at tt_027C_1v80
mismatch: layout
	@mkdir -p build && git describe --always --dirty > build/mismatch.revision
	@status=0; \
	signoff sim signoff/cunning_hold.toml offset --corner tt_027C_1v80 --samples 300 \
	    -j $(JOBS) --out build/mismatch_offset || status=1; \
	signoff sim runs/mismatch.toml sfdr --corner tt_027C_1v80 --samples 20 \
	    -j $(JOBS) --out build/mismatch_sfdr || status=1; \
	signoff sim runs/pair_mismatch.toml pair_sfdr --corner tt_027C_1v80 --samples 20 \
	    -j $(JOBS) --out build/mismatch_pair_sfdr || status=1; \
	signoff sim runs/mismatch.toml instant --corner tt_027C_1v80 --samples 30 \
	    -j $(JOBS) --out build/mismatch_instant || status=1; \
	exit $$status

# pair_skew over 30 samples with the planted skew fault, in a patched copy of
# the committed tree; the target fails unless the row is missed there
PAIR_FAULT_COPY := build/pair_fault_copy

pair-skew-fault: layout
	rm -rf $(PAIR_FAULT_COPY) build/pair_skew_fault && mkdir -p $(PAIR_FAULT_COPY)/build
	git ls-files | tar -cf - -T - | tar -xf - -C $(PAIR_FAULT_COPY)
	cp -r build/layout $(PAIR_FAULT_COPY)/build/
	cd $(PAIR_FAULT_COPY) && patch -p1 < tests/faults/pair_phib_driver.patch
	-cd $(PAIR_FAULT_COPY) && signoff sim signoff/cunning_hold_pair.toml pair_mismatch \
	    --corner tt_027C_1v80 --samples 30 -j $(JOBS) --out ../pair_skew_fault
	grep -E '^\| Sampling instant of channel A minus channel B under mismatch.*missed' \
	    build/pair_skew_fault/spec/table.md

corners-doc:
	$(PYTHON) runs/report.py --crossings build/crossings --crossings build/crossings_stress \
	    --corners $(CROSSINGS),$(STRESS_CROSSING) \
	    --offset build/mismatch_offset --sfdr build/mismatch_sfdr --output doc/corners.rst

# ------------------------------------------------------------------------ controller image
# th_ctrl as an Icarus image for d_cosim, read by the testmode and droop
# decks from $$ROOT/build/th_ctrl
CTRL_IMAGE := build/th_ctrl/th_ctrl.vvp

ctrl-image: $(CTRL_IMAGE)

$(CTRL_IMAGE): rtl/th_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/th_ctrl.sv

# ------------------------------------------------------------------------ controller

LOGIC_DIR    := build/logic
MODEL_FILES  := model/cunning_hold_model.sv

.PHONY: logic-bench flow-bench

# self-checking bench around the model, then the reset test
# Both run even when the first fails. A build error or a bench that stops
# early prints no figure and fails the target.
logic-bench:
	@rm -rf $(LOGIC_DIR) && mkdir -p $(LOGIC_DIR)
	@status=0; \
	iverilog -g2012 -s th_ctrl_bench -o $(LOGIC_DIR)/bench.vvp rtl/th_ctrl.sv $(MODEL_FILES) \
	    benches/logic/th_ctrl_bench.sv > $(LOGIC_DIR)/bench_build.log 2>&1 \
	  && vvp -n $(LOGIC_DIR)/bench.vvp +params=$(MODEL_PARAMS) > $(LOGIC_DIR)/bench.log 2>&1 \
	  || { cat $(LOGIC_DIR)/bench_build.log; tail -5 $(LOGIC_DIR)/bench.log 2>/dev/null; \
	       echo "logic bench did not run to its end"; status=1; }; \
	grep -E '^(FAIL |failures = )' $(LOGIC_DIR)/bench.log 2>/dev/null; \
	iverilog -g2012 -s th_ctrl_reset -o $(LOGIC_DIR)/reset.vvp rtl/th_ctrl.sv \
	    benches/logic/th_ctrl_reset.sv > $(LOGIC_DIR)/reset_build.log 2>&1 \
	  && vvp -n $(LOGIC_DIR)/reset.vvp > $(LOGIC_DIR)/reset.log 2>&1 \
	  || { grep -i error $(LOGIC_DIR)/reset_build.log; tail -5 $(LOGIC_DIR)/reset.log 2>/dev/null; \
	       echo "reset test did not run to its end"; status=1; }; \
	grep -E '^(UNKNOWN |reset_unknowns = )' $(LOGIC_DIR)/reset.log 2>/dev/null; \
	exit $$status

# th_ctrl through the OpenROAD flow at the slow and fast corners
flow-bench:
	@bash flow/run.sh

# ------------------------------------------------------------------------ model
# The model's typical parameters come from the agreement bench's
# characterisation at tt_027C_1v80, fitted to its whole tone records, and the
# model's long records run on those parameters alone.

MODEL_PARAMS := model/params_typical.txt

.PHONY: model-params model-spectrum model-sfdr-frequency model-plots

model-params: layout
	rm -rf build/model-params
	signoff sim $(CONFIG) agreement --corner tt_027C_1v80 --out build/model-params
	sed '1s/.*/# generated by make model-params (measure.characterise at tt_027C_1v80)/' \
	    build/model-params/spec/agreement/tt_027C_1v80/params.txt > $(MODEL_PARAMS)

model-spectrum:
	$(PYTHON) -m measure.model_plots spectrum --params $(MODEL_PARAMS) --folder build/model-spectrum \
	    --plot doc/model_spectrum.png

model-sfdr-frequency:
	$(PYTHON) -m measure.model_plots frequency --params $(MODEL_PARAMS) --folder build/model-frequency \
	    --plot doc/model_sfdr_frequency.png

model-plots: model-spectrum model-sfdr-frequency

clean:
	rm -rf build spec
