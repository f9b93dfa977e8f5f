# ============================================================================
# Makefile                        Views, tests and sign-off
# ============================================================================

SIGNOFF ?= signoff
CONFIGS := primitives zcbc_stage bootstrap_switch
VENV    := $(CURDIR)/.venv
JOBS    ?= 2

# The project's own interpreter, made from pyproject.toml on first use. The
# path is absolute so that fault commands, which signoff runs in its copies
# of the project, find the same interpreter through the exported PYTHON.
PYTHON ?= $(VENV)/bin/python
export PYTHON
ENVIRONMENT := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all views lef test pytest rings model trim-codes signoff clean

all: views

# Python environment
$(VENV)/installed: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check \
	    $$($(VENV)/bin/python -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	touch $@

views: $(ENVIRONMENT)
	$(PYTHON) -m zapsampler.build

# Refresh the committed LEF views from the built ones
lef: views
	cp build/lef/*.lef lef/

pytest: $(ENVIRONMENT)
	$(PYTHON) -m pytest -q tests

rings: views
	$(PYTHON) -m zapsampler.checks.rings build/gds/*.gds

# The stage's design table and its behavioural reference bench
model: $(ENVIRONMENT)
	$(PYTHON) -m zapsampler.model
	ngspice -b benches/ideal_vccs.sp

# Trim code of each corner and mismatch sample, a generated file that is
# committed; its runs are long, so test does not make it
trim-codes: $(ENVIRONMENT)
	$(PYTHON) -m zapsampler.measure.trim_codes --jobs $(JOBS)

# Every configuration runs, even after a failure, so that all verdicts print.
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    $(SIGNOFF) run signoff/$$config.toml || status=1; \
	    echo "signoff/$$config.toml took $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

test: views pytest rings model signoff

clean:
	rm -rf build
