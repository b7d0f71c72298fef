PYTHON ?= python3
CONFIG := signoff/sildual.toml
CORNER ?= typical
STAMP := build/.deps

.PHONY: lane test signoff channel bench crossings crossed wireloads wireloads-doc datasheet logic cases seeds plots flow routed-plot deps clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

lane: $(STAMP)
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)
	@cat build/signoff/lane-$(CORNER)/spec/table.md

bench: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)-$(CORNER)

# block benches at the crossed corners, outside CI; BENCHES=driver,clocks or CROSSINGS=slow_cold for a part
crossings: $(STAMP)
	$(PYTHON) -m sildual.crossings $(if $(BENCHES),--benches $(BENCHES)) $(if $(CROSSINGS),--crossings $(CROSSINGS)) --out build/crossings

# lane runs with the transmitter's die and the receiver's at opposite corners, outside CI; DIES=tx_slow_rx_fast for one
crossed: $(STAMP)
	$(PYTHON) -m sildual.crossed $(if $(DIES),--dies $(DIES)) --out build/crossed

# every bench with corners at the three corners with cwire doubled, outside CI; BENCHES=preamp CORNERS=slow for a part
JOBS ?= 3
wireloads: $(STAMP)
	$(PYTHON) -m sildual.wireloads $(if $(BENCHES),--benches $(BENCHES)) $(if $(CORNERS),--corners $(CORNERS)) --jobs $(JOBS)

# ESTIMATED names a signoff run's output folder at the estimated loads, ESTIMATED_RUN how it was made
wireloads-doc: $(STAMP)
	$(PYTHON) doc/wire_loads.py $(ESTIMATED) --run "$(ESTIMATED_RUN)"

# RUN names a signoff run's output folder or its values.csv, RUN_NAME how it was made; writes the datasheet's and the README's results and the datasheet's energy table
datasheet: $(STAMP)
	$(PYTHON) doc/datasheet.py $(RUN) --run-name "$(RUN_NAME)"

logic: $(STAMP)
	signoff sim $(CONFIG) logic --out build/signoff/logic

# both dies' logic through the kit's stock flow, in build/flow
flow: $(STAMP)
	flow/run

# the routed picture, from the last make flow
routed-plot:
	$(PYTHON_EXE) doc/routed_logic.py build/flow doc/routed_logic.png

# training cases the logic bench reads: a synthetic one, and the model's at typical
cases: $(STAMP)
	$(PYTHON) tests/cases/make_training_synthetic.py
	SILDUAL_TRAINING_CASE=$(CURDIR)/tests/cases/training_typical.json signoff sim $(CONFIG) model --corner typical --out build/signoff/model-typical

# noise seeds 1 to 8 of the behavioural lane on the model's case of each corner, into doc/training_seeds.csv;
# CASES names a folder of training_CORNER.json or three case files, and SEEDS_RUN how they were made; without
# CASES the model bench runs at each corner first
seeds: $(STAMP)
	$(PYTHON) -m sildual.seeds $(CASES) --jobs $(JOBS) $(if $(SEEDS_RUN),--run "$(SEEDS_RUN)")

# the margin scan reads the pulses of the model run that the cases target leaves
plots: $(STAMP)
	$(PYTHON) doc/training_trace.py --case tests/cases/training_typical.json
	$(PYTHON) doc/margin_scan.py build/signoff/model-typical/spec/model/typical/pulses.json doc/margin_scan.png

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run -j 12 $(CONFIG)

channel: $(STAMP)
	$(PYTHON) channel/make_channel.py

clean:
	rm -rf build spec
