# VENLA: benches, tests and sign-off

CONFIG := signoff/venla.toml
CORNER ?= tt
BENCHES := sparam noise stability tone power startup model twotone
PYTHON ?= python3

.PHONY: sim test pytest signoff pending headroom sizing setup eight-codes layout model-cases half-step crossings

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# every bench of the LNA at one corner, with the rows it meets or misses
sim: setup layout
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) | grep -E '^row ' || exit 1; \
	done

test: setup pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# venla_core's layout, drawn from the sizes in ip/venla_core.sp
CORE_GDS := build/layout/venla_core.gds
layout: $(CORE_GDS)
$(CORE_GDS): layout/venla_core.py ip/venla_core.sp
	@mkdir -p $(@D)
	$(PYTHON) layout/venla_core.py $@ ip/venla_core.sp

# the datasheet's layout figure
doc/venla_core_layout.png: $(CORE_GDS) layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@ -8 8 -1.5 15

# signoff run, whole, on each configuration
signoff: layout
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Vds - Vdsat of every device in the bias path at codes 0 and 7
headroom: layout
	signoff sim $(CONFIG) headroom --corner $(CORNER) --schematic > /dev/null
	@grep -E '^(code|headroom_mv) ' build/signoff/venla.sim.headroom/spec/headroom/$(CORNER)/run.log

# gm/ID sweeps that give the core's sizes
sizing:
	cd sizing && $(PYTHON) size_venla.py

# two-tone IIP3 of all eight codes beside the model and the trim's pick, outside CI
# its table goes to doc/records for the datasheet's plot
eight-codes: setup layout
	signoff sim $(CONFIG) eight_codes --corner $(CORNER) --out build/eight_codes_$(CORNER)
	@mkdir -p doc/records
	cp build/eight_codes_$(CORNER)/spec/eight_codes/$(CORNER)/eight_codes.csv doc/records/eight_codes_$(CORNER).csv

# the datasheet's plot of IIP3 against code, from the records above
doc/venla_codes.png: doc/plot_codes.py $(wildcard doc/records/eight_codes_*.csv)
	$(PYTHON) doc/plot_codes.py

# the trimmed code's two-tone IM3 at the bench's step and at half of it,
# outside CI (about 30 minutes on 3 cores at tt)
HALF_STEP := build/half_step
half-step: setup layout
	signoff sim $(CONFIG) half_step --corner $(CORNER) --out $(HALF_STEP)
	@grep -E '^(picked code|twotone_|code [0-9],|level |  *[+-][0-9]+ dBm|im3_|iip3_|floor_|half step|code =)' $(HALF_STEP)/spec/half_step/$(CORNER)/command.log

# the shortest bench of each block at the crossings of the specification's
# ranges, outside CI: slow and cold (ss_cold, 1.08 V, -20 C), and fast and hot
# at 1.08 V. headroom has no row and probes the schematic core's device names.
CROSSINGS := ss_cold ff_hot:vdd=1.08
CROSSING_BENCHES := venla:sparam venla:power venla:startup venla:headroom venla_core:core_dc
crossings: setup layout
	@status=0; \
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=; \
	  case $$crossing in *:*) at="--at $${crossing#*:}";; esac; \
	  for run in $(CROSSING_BENCHES); do \
	    config=$${run%%:*}; bench=$${run#*:}; out=build/crossings/$$corner.$$bench; \
	    schematic=; [ $$bench = headroom ] && schematic=--schematic; \
	    echo "== $$bench ($$config) at $$corner $$at $$schematic"; \
	    signoff sim signoff/$$config.toml $$bench --corner $$corner $$at $$schematic --out $$out || status=1; \
	    [ $$bench = headroom ] && grep -hE '^(code|headroom_mv) ' $$out/spec/headroom/*/run.log; \
	  done; \
	done; \
	exit $$status

# the Volterra model beside two-tone transients of the same configurations,
# outside CI (a first run takes about 25 minutes on 3 cores)
model-cases: setup layout
	signoff sim $(CONFIG) model --corner tt > /dev/null
	$(PYTHON) benches/model_cases.py --from-signoff
