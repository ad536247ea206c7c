PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/gauvra.toml
CONFIGS := signoff/gauvra.toml signoff/gauvra_ota.toml signoff/gauvra_bias.toml signoff/gauvra_rc.toml
CORNER ?= tt
TYPICAL_BENCHES := function bandwidth stability hd3 noise offset startup power

.PHONY: all size-check resize wiring layout picture extracted model typical sim test pytest signoff clean

all: size-check typical

# SIZING
# Reruns the sizer into build/size_check and fails when its sizes differ from
# sizing/ota_result.toml or from the netlists.
size-check:
	$(PYTHON) -m gauvra.sizer.check

# The only target that rewrites the committed result and the netlists: sizes,
# then the junctions of the drawing at those sizes
resize:
	$(PYTHON) -m gauvra.sizer
	$(PYTHON) -m gauvra.sizer.resize sizes
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/gauvra_ota.py --junctions > build/layout/junctions.txt
	$(PYTHON) -m gauvra.sizer.resize junctions build/layout/junctions.txt

# The sizer's wiring estimates from the drawn OTA and RC network. Only this
# target rewrites them: run it, then make resize, when a drawing has changed.
wiring: extracted
	$(PYTHON) -m gauvra.sizer.wiring --drawing "Magic's extraction of the OTA drawn at commit $$(git describe --always --dirty), fingers merged"
	$(PYTHON) -m gauvra.sizer.wiring --rc --drawing "Magic's extraction of the RC network drawn at commit $$(git describe --always --dirty)"

# LAYOUT
layout:
	$(LAYOUT_PYTHON) layout/gauvra_ota.py
	$(LAYOUT_PYTHON) layout/gauvra_bias.py
	$(LAYOUT_PYTHON) layout/gauvra_rc.py

picture: layout
	$(LAYOUT_PYTHON) layout/picture.py
	$(LAYOUT_PYTHON) layout/picture.py --gds build/layout/gauvra_bias.gds --out doc/layout_bias.png --height 700
	$(LAYOUT_PYTHON) layout/picture.py --gds build/layout/gauvra_rc.gds --out doc/layout_rc.png --height 900

# Every configuration simulates Magic's extraction with its parallel fingers
# merged and named as in the schematic. On the OTA it runs about seven times
# faster than one device a finger, converges where that did not, and keeps the
# sizer bench's device probes. The bias block keeps the startup bench's probe.
# Magic's own netlist comes from a copy of the configuration without the
# extracted key, because that key names the merged file that is made here.
extracted: layout
	sed '/^extracted *=/d' signoff/gauvra_ota.toml > build/extract.toml
	$(SIGNOFF) extract build/extract.toml gauvra_ota
	$(LAYOUT_PYTHON) layout/merge_fingers.py
	sed '/^extracted *=/d' signoff/gauvra_bias.toml > build/extract_bias.toml
	$(SIGNOFF) extract build/extract_bias.toml gauvra_bias
	$(LAYOUT_PYTHON) layout/merge_fingers.py --cell gauvra_bias
	sed '/^extracted *=/d' signoff/gauvra_rc.toml > build/extract_rc.toml
	$(SIGNOFF) extract build/extract_rc.toml gauvra_rc
	$(LAYOUT_PYTHON) layout/name_rc.py

# OTA MODEL
model: build/model/gauvra_ota.osdi

build/model/gauvra_ota.osdi: model/gauvra_ota.va
	mkdir -p build/model
	openvaf $< -o $@

# BENCHES AT THE TYPICAL CORNER
# Every bench runs and prints its table, and make fails at the end if any did
# not pass. The noise bench judges cm_error_mismatch on its samples at tt too,
# so make fails while that row stands in signoff/pending
typical: extracted
	@failed=""; for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || failed="$$failed $$bench"; \
		cat build/signoff/gauvra.sim.$$bench/spec/table.md || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then \
		echo "typical: not passed at tt:$$failed; the open rows of signoff/pending:"; cat signoff/pending; exit 1; \
	fi

sim: extracted model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND SIGN-OFF
test: pytest size-check extracted model signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build && echo "$$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" > build/whole_run.txt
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

# DATASHEET
# Its signoff table reads the last whole run, so make signoff comes first.
.PHONY: datasheet

datasheet: extracted picture
	$(PYTHON) -m gauvra.datasheet run
	$(PYTHON) -m gauvra.datasheet draw

# SIZING REPORT, OUTSIDE CI
# Each variant sizes the OTA again with one effect left out of its fits. A
# variant that stops records where it stopped, which the report shows.
EFFECTS := bins body mim lead
.PHONY: sizing-report

sizing-report:
	@mkdir -p build/sizer_effects && echo "$$(date -u '+%Y-%m-%d %H:%M') UTC, commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" > build/sizer_effects/run.txt
	@for effect in $(EFFECTS); do \
		$(PYTHON) -m gauvra.sizer.effects $$effect > build/sizer_effects/$$effect.log 2>&1 & \
	done; wait
	$(PYTHON) -m gauvra.sizer.report
