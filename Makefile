SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all build netlists unit check-rings signoff check-matching check-hand test characterise clean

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
# With 4 cores or more the two kits run side by side, each on half of them.
CORES := $(shell nproc)
SIDE_BY_SIDE := $(shell [ $(CORES) -ge 4 ] && echo yes)

signoff: build
	@run() { \
	  start=$$(date +%s); \
	  signoff run -j $$2 signoff/channel_$$1.toml > build/signoff_$$1.txt 2>&1 || true; \
	  echo "make: signoff run of channel_$$1 took $$(( $$(date +%s) - start )) s" >> build/signoff_$$1.txt; \
	}; \
	if [ "$(SIDE_BY_SIDE)" = yes ]; then \
	  for kit in $(KITS); do run $$kit $$(( $(CORES) / 2 )) & done; wait; \
	else \
	  for kit in $(KITS); do run $$kit $(CORES); done; \
	fi; \
	status=0; \
	for kit in $(KITS); do \
	  cat build/signoff_$$kit.txt; \
	  tail -n 2 build/signoff_$$kit.txt | head -n 1 | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; \
	exit $$status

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

# The full form of the channel benches on the schematic, outside CI: at every corner, the temperature bench at the
# corners of its row, and the Monte Carlo with the row's 30 samples at tt. The datasheets and the design notes take
# their figures from build/characterise/. A run that fails is reported, and the others still run.
FULL := transfer_full comparator_full supply_full startup_full

characterise: build
	@status=0; \
	for kit in $(KITS); do \
	  out=build/characterise/$$kit; \
	  signoff sim signoff/channel_$$kit.toml $(FULL) --schematic --out $$out/corners || status=1; \
	  signoff sim signoff/channel_$$kit.toml temperature_full --schematic --corner tt,ss_cold,ff_cold \
	    --out $$out/temperature || status=1; \
	  signoff sim signoff/channel_$$kit.toml mc_full --schematic --corner tt --samples 30 --out $$out/mc || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
