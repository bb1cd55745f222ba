# ------------------------------------------------------------------------------
# Makefile  Varlift build, tests and sign-off
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt_27C

include mk/rtl.mk

.PHONY: all test unit signoff pending harvest clean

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
	    for run in build/signoff/$$(basename $$config .toml)/spec/*/*/; do \
	        [ -f $$run/run.sp ] && [ -f $$run/run.log ] || continue; \
	        echo "  $$(basename $$(dirname $$run))/$$(basename $$run): last output after $$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %Y $$run/run.sp) )) s"; \
	    done; \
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

clean:
	rm -rf build
