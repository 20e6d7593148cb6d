DESIGN ?= views/if5m/design.toml
BUILT ?= build/if5m
VENV ?= .venv
BUILD_FLAGS ?=
PYTHON := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
MIDTANK := $(PYTHON) -m midtank
export PYTHONPATH := $(CURDIR)/src

# Runs a recipe and prints its wall time and the CPU time of everything it ran, keeping its exit status.
# CI is budgeted in CPU minutes (architecture, section CI).
define stage
@start=$$(date +%s); $(2); status=$$?; record=$$(mktemp); times > $$record; cpu=$$(awk 'NR == 2 { split($$1, u, "m"); split($$2, s, "m"); printf "%d", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' $$record); rm -f $$record; echo "stage $(1): $$(( $$(date +%s) - start )) s, $$cpu CPU s"; exit $$status
endef

.PHONY: all views layout startup parasitics tables size test guard pending signoff report check clean

all: views size

views:
	$(call stage,views,$(MIDTANK) build $(DESIGN) --out $(BUILT) $(BUILD_FLAGS))

layout:
	$(call stage,layout,$(MIDTANK) layout $(DESIGN) --out $(BUILT))

# The state at rest from which every resonator bench starts, from the extracted resonator at each corner;
# written again after any change of the design or its layout (resonator note, Start-up state).
startup:
	$(call stage,startup,$(MIDTANK) startup)

# The drawn parasitics of the loop's nets, from the netlist of the last signoff run; written again after any
# change of the layout (design equations note, Drawn parasitics).
parasitics:
	$(call stage,parasitics,$(MIDTANK) parasitics build/signoff/resonator/netlists/resonator.spice)

tables:
	$(call stage,tables,$(MIDTANK) tables --pdk sky130)

size: tables
	$(call stage,size,$(MIDTANK) size specs/if5m.toml)

test:
	$(call stage,unit tests,$(PYTHON) -m pytest -q tests --ignore=tests/report)

# Tests that read signoff's figures of the last run: the predictions of midtank size against them.
report:
	$(call stage,report tests,$(PYTHON) -m pytest -q tests/report)

# Guard rings of every drawn cell with transistors. The capacitor array has none, and the resonator
# carries no labels on its OTAs' inputs, so its OTAs are checked as the ota cell.
GUARDED ?= ota bias clkgen tgate_top tgate_vcm tgate_input tgate_output tgate_cmfb

guard:
	$(call stage,guard,$(PYTHON) -m midtank.checks.guard $(GUARDED:%=$(BUILT)/layout/%.gds))

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending || echo "(empty)"

signoff: views
	$(call stage,signoff,signoff run signoff/resonator.toml)

check: views guard tables size test pending
	$(call stage,signoff,signoff run signoff/resonator.toml)
	$(MAKE) --no-print-directory report

clean:
	rm -rf build
