# VENLA: benches, tests and sign-off

CONFIG := signoff/venla.toml
CORNER ?= tt
BENCHES := sparam noise stability tone power startup twotone
PYTHON ?= python3

.PHONY: sim test pytest signoff pending headroom sizing setup eight-codes

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# every bench of the LNA at one corner, with the rows it meets or misses
sim: setup
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep -E '^row ' || exit 1; \
	done

test: setup pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# signoff run, whole, on each configuration
signoff:
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Vds - Vdsat of every device in the bias path at codes 0 and 7
headroom:
	signoff sim $(CONFIG) headroom --corner $(CORNER) > /dev/null
	@grep -E '^(code|headroom_mv) ' build/signoff/venla.sim.headroom/spec/headroom/$(CORNER)/run.log

# gm/ID sweeps that give the core's sizes
sizing:
	cd sizing && $(PYTHON) size_venla.py

# two-tone IIP3 of all eight codes beside the model and the trim's pick, outside CI
eight-codes: setup
	signoff sim $(CONFIG) eight_codes --corner $(CORNER)
