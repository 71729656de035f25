# walkchargesizer
KIT ?= sky130
PYTHON ?= .venv/bin/python
BUILD := build/$(KIT)
KIT_NAME := $(if $(filter sg13g2,$(KIT)),ihp-sg13g2,$(KIT))
TOOL := $(PYTHON) -m walkchargesizer --kit $(KIT_NAME)

.PHONY: all model tables sizes netlists pumps benches pause predict offsets layout views signoff transient rating block corpus modelcheck cellsupply snapshot test clean

all: layout

# The kit's transistor model with Newton limiting, which every transient on SG13G2 loads; a kit
# whose models limit their own steps builds nothing
model: $(BUILD)/model/digest
$(BUILD)/model/digest: walkchargesizer/kits.py walkchargesizer/limiting.py
	$(TOOL) model

tables: $(BUILD)/tables/build.json
$(BUILD)/tables/build.json: walkchargesizer/*.py walkchargesizer/templates/*.j2 signoff/rectifier_$(KIT).limits.toml
	$(TOOL) tables

sizes: $(BUILD)/sizes.json
$(BUILD)/sizes.json: walkchargesizer/*.py signoff/rectifier_$(KIT).limits.toml $(BUILD)/tables/build.json
	$(TOOL) sizes

netlists: sizes
	$(TOOL) netlists

pumps: netlists model
	$(TOOL) pumps

benches: pumps
	$(TOOL) benches --bench reference --bench clamp

# The pause bench at every corner on the schematics; writes reports/pause_KIT.txt, and stops when a
# run stops or a pause row fails
pause: pumps
	$(PYTHON) -m walkchargesizer.pauserun --kit $(KIT_NAME) --folder $(BUILD) --report reports/pause_$(KIT).txt

predict: pumps
	$(TOOL) predict

# The predict step's offset runs, 200 copies of each comparator at tt, outside CI; writes
# reports/offset_KIT.txt with the hash of the sizes and netlists that they ran on, which the
# predict step reads and holds to the build
offsets: pumps
	$(PYTHON) -m walkchargesizer.offsets --kit $(KIT_NAME) --folder $(BUILD) --report reports/offset_$(KIT).txt

layout: netlists
	$(TOOL) layout

views:
	@echo "$@: not built in this release (see signoff/pending)" >&2
	@false

signoff: layout pumps
	signoff run signoff/rectifier_$(KIT).toml

transient: netlists
	$(PYTHON) -m walkchargesizer.transient --kit $(KIT_NAME) --corner tt --cycles 4 --out $(BUILD)/transient

# Device voltages at the kit's largest input against the kit's ratings, outside CI. It takes the
# sizes and netlists as built and depends on no step, so that a newer module never re-sizes the block
rating:
	$(PYTHON) -m walkchargesizer.rating --kit $(KIT_NAME) --folder $(BUILD) --report reports/rating_$(KIT).txt

# The whole block from preset rails and from 0 V, twelve runs a kit, outside CI. Like rating, it
# takes the netlists and the pumps bench's rails as built
block:
	$(PYTHON) -m walkchargesizer.block --kit $(KIT_NAME) --folder $(BUILD) --report reports/block_$(KIT).txt

# The limiter study: every candidate copy of the model on the same corpus of block, cell-supply,
# pause and fault-copy runs, outside CI
corpus: model
	$(PYTHON) -m walkchargesizer.corpus --kit $(KIT_NAME) --folder $(BUILD) --report reports/corpus_$(KIT).txt

# The six preset block runs on the limited copy at the bench's own step against the kit's model
# at the 1 us bound, once a change of the limiter or the simulator options; about 80 CPU minutes
modelcheck: model
	$(PYTHON) -m walkchargesizer.modelcheck --kit $(KIT_NAME) --folder $(BUILD) --report reports/modelcheck_$(KIT).txt

# Each cell's supply current at open load from 0.4 V to the kit's largest input, at every corner,
# outside CI; like block, it takes the netlists and sizes as built
cellsupply:
	$(PYTHON) -m walkchargesizer.cellsupply --kit $(KIT_NAME) --folder $(BUILD) --report reports/cellsupply_$(KIT).txt

# The SKY130 snapshot that tests/test_snapshot.py holds the build to, written from the build
snapshot:
	mkdir -p tests/cases/sky130_snapshot/netlists
	cp build/sky130/sizes.json tests/cases/sky130_snapshot/
	cp build/sky130/netlists/*.spice tests/cases/sky130_snapshot/netlists/

test:
	bash .ci/test

clean:
	rm -rf build
