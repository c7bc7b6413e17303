# ------------------------------------------------------------------------
# Makefile    simulation, tests and sign-off of cunning_hold
# ------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/cunning_hold.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_027C_1v80
SFDR_RUN = build/signoff/cunning_hold.sim.sfdr/spec/sfdr/$(CORNER)

.PHONY: sim test pytest signoff pending clean

# main job: SFDR at one corner, with its spectrum
sim:
	signoff sim $(CONFIG) sfdr --corner $(CORNER)
	SIGNOFF_DIR=$(SFDR_RUN) $(PYTHON) -m measure.sfdr --plot doc/sfdr_spectrum.png \
	    --title "held output spectrum, schematic, $(CORNER)"

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
