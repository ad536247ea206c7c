PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/gauvra.toml
CONFIGS := signoff/gauvra.toml signoff/gauvra_ota.toml
CORNER ?= tt
TYPICAL_BENCHES := function bandwidth stability hd3 noise offset startup power

.PHONY: all size layout picture extracted model typical sim test pytest signoff clean

all: size typical

# SIZING
size:
	$(PYTHON) -m gauvra.sizer

# LAYOUT
layout:
	$(LAYOUT_PYTHON) layout/gauvra_ota.py

picture: layout
	$(LAYOUT_PYTHON) layout/picture.py

# Both configurations simulate Magic's extraction with its parallel fingers
# merged and named as in the schematic. It runs about seven times faster than
# one device a finger, converges where that did not, and keeps the sizer
# bench's device probes.
# Magic's own netlist comes from a copy of the configuration without the
# extracted key, because that key names the merged file that is made here.
extracted: layout
	sed '/^extracted *=/d' signoff/gauvra_ota.toml > build/extract.toml
	$(SIGNOFF) extract build/extract.toml gauvra_ota
	$(LAYOUT_PYTHON) layout/merge_fingers.py

# OTA MODEL
model: build/model/gauvra_ota.osdi

build/model/gauvra_ota.osdi: model/gauvra_ota.va
	mkdir -p build/model
	openvaf $< -o $@

# BENCHES AT THE TYPICAL CORNER
typical: extracted
	@for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
		cat build/signoff/gauvra.sim.$$bench/spec/table.md; \
	done

sim: extracted model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND SIGN-OFF
test: pytest extracted model signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	cat signoff/pending; exit $$status

clean:
	rm -rf build

# CROSSINGS, MISMATCH AND LONG RECORDS ON THE MODEL, OUTSIDE CI
.PHONY: crossings mismatch twotone dr

crossings: extracted
	$(PYTHON) -m gauvra.crossings run
	$(PYTHON) -m gauvra.crossings record

mismatch: extracted
	$(PYTHON) -m gauvra.mismatch run
	$(PYTHON) -m gauvra.mismatch record

# Each refits the model at every corner with the model bench, then writes its
# CSV summaries under build/model/records.
twotone: extracted model
	$(PYTHON) -m gauvra.model.records twotone

dr: extracted model
	$(PYTHON) -m gauvra.model.records dr
