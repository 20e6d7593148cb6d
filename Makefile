DESIGN ?= views/if5m/design.toml
BUILT ?= build/if5m
VENV ?= .venv
BUILD_FLAGS ?=
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
MIDTANK := $(PYTHON) -m midtank
export PYTHONPATH := $(CURDIR)/src

# Runs a recipe and prints its wall time, keeping its exit status.
define stage
@start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all views tables size test pending signoff report check clean

all: views size

views:
	$(call stage,views,$(MIDTANK) build $(DESIGN) --out $(BUILT) $(BUILD_FLAGS))

tables:
	$(call stage,tables,$(MIDTANK) tables --pdk sky130)

size: tables
	$(call stage,size,$(MIDTANK) size specs/if5m.toml)

test:
	$(call stage,unit tests,$(PYTHON) -m pytest -q tests --ignore=tests/report)

# Tests that read signoff's figures of the last run: the predictions of midtank size against them.
report:
	$(call stage,report tests,$(PYTHON) -m pytest -q tests/report)

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || echo "(empty)"

signoff: views
	$(call stage,signoff,signoff run signoff/resonator.toml)

check: views tables size test pending
	$(call stage,signoff,signoff run signoff/resonator.toml)
	$(MAKE) --no-print-directory report

clean:
	rm -rf build
