PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gauvra.toml
CORNER ?= tt
TYPICAL_BENCHES := function bandwidth stability hd3 noise offset startup power

.PHONY: all size typical sim test pytest signoff clean

all: size typical

# SIZING
size:
	$(PYTHON) -m gauvra.sizer

# BENCHES AT THE TYPICAL CORNER
typical:
	@for bench in $(TYPICAL_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
		cat build/signoff/gauvra.sim.$$bench/spec/table.md; \
	done

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)
	@cat signoff/pending

clean:
	rm -rf build

# CROSSINGS AND MISMATCH, OUTSIDE CI
.PHONY: crossings mismatch

crossings:
	$(PYTHON) -m gauvra.crossings run
	$(PYTHON) -m gauvra.crossings record

mismatch:
	$(PYTHON) -m gauvra.mismatch run
	$(PYTHON) -m gauvra.mismatch record
