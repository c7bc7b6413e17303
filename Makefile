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

.PHONY: sim settle-png test pytest layout layout-png signoff pending clean crossings mismatch corners-doc ctrl-image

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

test: pytest layout ctrl-image signoff pending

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
crossings: layout
	@mkdir -p build && git describe --always --dirty > build/crossings.revision
	@status=0; \
	signoff sim runs/crossings.toml $(CROSSING_BENCH) --corner $(CROSSINGS) -j $(JOBS) \
	    --out build/crossings || status=1; \
	signoff sim runs/crossings.toml stress --corner $(STRESS_CROSSING) -j $(JOBS) \
	    --out build/crossings_stress || status=1; \
	exit $$status

# offset over 300 samples and SFDR over 20, at tt_027C_1v80
mismatch: layout
	@mkdir -p build && git describe --always --dirty > build/mismatch.revision
	@status=0; \
	signoff sim signoff/cunning_hold.toml offset --corner tt_027C_1v80 --samples 300 \
	    -j $(JOBS) --out build/mismatch_offset || status=1; \
	signoff sim runs/mismatch.toml sfdr --corner tt_027C_1v80 --samples 20 \
	    -j $(JOBS) --out build/mismatch_sfdr || status=1; \
	exit $$status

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

clean:
	rm -rf build spec
