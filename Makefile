# detenta, 12-track SKY130 cells at 0.5 V

PYTHON_311 ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
DETENTA := $(VENV)/bin/detenta
SIGNOFF ?= signoff
PYTEST_ARGS ?=

.PHONY: all setup views cells check pytest study mc-check signoff pending test clean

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

test: pytest check mc-check signoff pending

clean:
	rm -rf build
