SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all build netlists unit check-rings signoff check-matching check-hand test clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	@start=$$(date +%s); \
	for kit in $(KITS); do $(PY) -m fieldsense.build --kit $$kit; done; \
	echo "make: netlists and layouts of $(KITS) built in $$(( $$(date +%s) - start )) s"

netlists: $(VENV)/installed
	$(PY) -m fieldsense.build --kit sky130 --netlists

unit: build
	$(PY) -m pytest -q

# Each ring is checked on the GDS that this run has just built.
check-rings: build
	@for kit in $(KITS); do \
	  $(PY) -m fieldsense.cells --kit $$kit --rings | while read -r cell net type gates; do \
	    $(PY) -m fieldsense.checks.rings --kit $$kit --net $$net --type $$type --gates $$gates \
	      build/$$kit/gds/$$cell.gds $$cell </dev/null; \
	  done; \
	done

# Only a last line of SIGNOFF PASS is signed off; OPEN leaves rows of signoff/pending, FAIL and ERROR stop here.
signoff: build
	@for kit in $(KITS); do \
	  start=$$(date +%s); \
	  signoff run signoff/channel_$$kit.toml | tee build/signoff_$$kit.txt; \
	  echo "make: signoff run of channel_$$kit took $$(( $$(date +%s) - start )) s"; \
	  tail -n 1 build/signoff_$$kit.txt | grep -Eq '^SIGNOFF (PASS|OPEN) '; \
	done

# The Monte Carlo rows that signoff has just measured, each against its hand figure.
check-matching: signoff
	@for kit in $(KITS); do $(PY) -m fieldsense.matching --kit $$kit build/signoff/channel_$$kit/report.json; done

# The hand analysis of the channel against its block benches, simulated on the schematics at tt, and against the
# transfer, temperature and supply benches that signoff has just run at tt.
check-hand: signoff
	@for kit in $(KITS); do $(PY) -m fieldsense.hand --kit $$kit --config signoff/channel_$$kit.toml \
	  --transfer build/signoff/channel_$$kit/spec/transfer/tt/run.log \
	  --temperature build/signoff/channel_$$kit/spec/temperature/tt/run.log \
	  --supply build/signoff/channel_$$kit/spec/supply/tt/run.log build/hand/$$kit; done

test: unit check-rings signoff check-matching check-hand

clean:
	rm -rf build
