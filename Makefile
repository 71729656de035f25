# walkchargesizer
KIT ?= sky130
PYTHON ?= .venv/bin/python
BUILD := build/$(KIT)
TOOL := $(PYTHON) -m walkchargesizer --kit $(KIT)

.PHONY: all tables sizes netlists layout views predict signoff transient test clean

all: layout

tables:
	@echo "tables: not built in this release (open item todo:$(KIT):tables); sizing uses the first-cut device table" >&2
	@false

sizes: $(BUILD)/sizes.json
$(BUILD)/sizes.json: walkchargesizer/*.py signoff/rectifier_$(KIT).limits.toml
	$(TOOL) sizes

netlists: sizes
	$(TOOL) netlists

layout: netlists
	$(TOOL) layout

views predict:
	@echo "$@: not built in this release (see signoff/pending)" >&2
	@false

signoff: layout
	signoff run signoff/rectifier_$(KIT).toml

transient: netlists
	$(PYTHON) -m walkchargesizer.transient --corner tt --cycles 4 --out $(BUILD)/transient

test:
	bash .ci/test

clean:
	rm -rf build
