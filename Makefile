# ============================================================================
# Makefile                        Views, tests and sign-off
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := primitives zcbc_stage bootstrap_switch

# Fault commands that signoff runs in its copies use the same interpreter.
export PYTHON

.PHONY: all views lef test pytest rings model signoff clean

all: views

views:
	$(PYTHON) -m zapsampler.build

# Refresh the committed LEF views from the built ones
lef: views
	cp build/lef/*.lef lef/

pytest:
	$(PYTHON) -m pytest -q tests

rings: views
	$(PYTHON) -m zapsampler.checks.rings build/gds/*.gds

# The stage's design table and its behavioural reference bench
model:
	$(PYTHON) -m zapsampler.model
	ngspice -b benches/ideal_vccs.sp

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
