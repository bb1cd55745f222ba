# ------------------------------------------------------------------------------
# Makefile  Varlift build, tests and sign-off
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt_27C

include mk/rtl.mk

.PHONY: all test unit signoff pending harvest calibrate-3v clean

all: rtl ctrl-power

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: unit logic-test all signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: all
	@status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    begin=$$(date +%s); \
	    $(SIGNOFF) run $$config || status=1; \
	    echo "$$config: $$(( $$(date +%s) - begin )) s"; \
	    $(PYTHON) scripts/run_times.py build/signoff/$$(basename $$config .toml); \
	done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ==============================================================================
# Main job and recorded runs
# ==============================================================================

harvest: all
	$(SIGNOFF) sim signoff/varlift.toml harvest --corner $(CORNER)

# Power-up at 3.0 V pk-pk, the top of the amplitude range, over the range of
# L_X: up to about 30 min of CPU a run, too long for CI, so it is run outside
# CI and its figures are recorded in README.
calibrate-3v: all
	$(SIGNOFF) sim signoff/varlift.toml calibrate --corner ff_70C --samples 0 \
	    --at dvoc=3.0 --at lx=264u,330u,396u --at code=4 --out build/calibrate-3v

clean:
	rm -rf build
