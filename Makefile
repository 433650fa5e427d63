# ==========================================================================
# Makefile   kospixelsizer flow on the committed sizes
# ==========================================================================

SHELL  := bash
PYTHON ?= python3
VENV   := .venv
TOOL   := $(VENV)/bin/kospixelsizer
CONFIG := signoff/column.toml
TABLES := build/tables/done

# Each recipe prints its own time, so CI logs show where the minutes go.
TIMED = start=$$SECONDS; $(1); status=$$?; echo "== $@: $$((SECONDS - start)) s"; exit $$status

.PHONY: all tables check netlist layout vectors signoff compare test clean

# The comparison reads the run that the sign-off step just wrote
all: signoff
	@$(MAKE) --no-print-directory compare

$(TOOL): pyproject.toml
	@$(call TIMED,$(PYTHON) -m venv $(VENV) && $(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]' && touch $(TOOL))

tables: $(TABLES)

$(TABLES): signoff/column.limits.toml kospixelsizer/tables.py | $(TOOL)
	@$(call TIMED,$(TOOL) tables && touch $@)

# The committed sizes must still meet their targets with the current tables
check: $(TABLES)
	@$(call TIMED,$(TOOL) size --check)

netlist: | $(TOOL)
	@$(call TIMED,$(TOOL) netlist)

layout: | $(TOOL)
	@$(call TIMED,$(TOOL) layout)

vectors: | $(TOOL)
	@$(call TIMED,$(TOOL) vectors)

signoff: check netlist layout
	@$(call TIMED,signoff run $(CONFIG))

# Predictions against the last sign-off run; it runs no bench
compare: | $(TOOL)
	@$(call TIMED,$(TOOL) compare)

test: tables
	@$(call TIMED,$(VENV)/bin/python -m pytest -q)
	@$(MAKE) --no-print-directory all

clean:
	rm -rf build
