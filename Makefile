# detenta, 12-track SKY130 cells at 0.5 V

PYTHON_311 ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
DETENTA := $(VENV)/bin/detenta
SIGNOFF ?= signoff
CORNER ?= tt_0p50
CORNERS := tt_0p50 ss_0p50
LIB_CELLS := dlp_1 pgen_1 tap_1 dftspc_1
PYTEST_ARGS ?=

.PHONY: all setup views cells check extract liberty libs lib crosscheck pytest study mc-check signoff pending test clean

all: cells

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_311) -c 'import sys; assert sys.version_info[:2] == (3, 11), sys.version' || \
		{ echo "make: $(PYTHON_311) must be Python 3.11"; exit 1; }
	$(PYTHON_311) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# Writes under build/ only. CI runs this target, so the sign-off compares fresh views with lef/.
views: setup
	$(DETENTA) build

# build, then copy the LEF views and site.lef into lef/ and the pin tables into doc/pins/
cells: setup
	$(DETENTA) build --install lef --tables doc/pins

check: views
	$(DETENTA) check

# the netlists that the sign-off simulates, which the characteriser reads
extract: views
	$(SIGNOFF) extract signoff/detenta.toml $(LIB_CELLS)

# Writes build/lib/$(CORNER)/detenta.lib only. CI runs this target for each corner, so the
# sign-off compares a fresh Liberty with lib/.
characterise = $(DETENTA) lib --corner $(1) && $(DETENTA) liberty --corner $(1)

liberty: extract
	$(call characterise,$(CORNER))

libs: extract
	for corner in $(CORNERS); do \
		$(call characterise,$$corner) || exit 1; \
	done

# one point of each table kind of pgen_1, dlp_1 and dftspc_1 against plain transients, both corners before failing;
# a miss that signoff/pending lists as release:crosscheck:LISTING:CORNER is printed and does not fail
crosscheck: libs
	status=0; for corner in $(CORNERS); do \
		$(DETENTA) crosscheck --corner $$corner --pending signoff/pending || status=1; \
	done; exit $$status

# build, copy into lib/, then write the specify blocks from lib/ss_0p50
lib: liberty
	mkdir -p lib/$(CORNER)
	cp build/lib/$(CORNER)/detenta.lib lib/$(CORNER)/detenta.lib
	if [ -f lib/ss_0p50/detenta.lib ]; then $(DETENTA) specify; fi

pytest: setup
	$(PY) -m pytest $(PYTEST_ARGS)

# model and Monte-Carlo at the study's sizings and corners, about an hour on 8 cores
study: setup
	$(DETENTA) study

# a short run held against the committed study, with a seed of its own
mc-check: setup
	$(DETENTA) mc dlp_1 --trials 300 --vdd 0.10:0.40 --corner tt --seed 2 \
		--against reports/retention_study.json --out build/mc/check.tsv

signoff: views
	$(SIGNOFF) run signoff/detenta.toml

pending:
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep -v '^$$'

test: pytest check mc-check crosscheck signoff pending

clean:
	rm -rf build
