PYTHON ?= python3
CONFIG := signoff/sildual.toml
CORNER ?= typical
STAMP := build/.deps

.PHONY: lane test signoff channel bench deps clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

deps: $(STAMP)

lane: $(STAMP)
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)
	@cat build/signoff/lane-$(CORNER)/spec/table.md

bench: $(STAMP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)-$(CORNER)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

channel: $(STAMP)
	$(PYTHON) channel/make_channel.py

clean:
	rm -rf build spec
