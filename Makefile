SHELL := /bin/bash
PYTHON3 ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := prims sar_core
export PDK_ROOT ?= /opt/pdk

.PHONY: core test signoff check clean

$(VENV)/.done: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

core: $(VENV)/.done
	$(PYTHON) -m rusca.build build

test: $(VENV)/.done
	$(VENV)/bin/pytest -q

# Each run prints its CPU time, user plus system of signoff and every tool under it.
signoff:
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	  TIMEFORMAT="%U %S"; \
	  { time signoff run signoff/$$config.toml 2>&4 || status=1; } 4>&2 2> build/cpu-$$config.txt; \
	  awk -v name=$$config '{ printf "core-minutes %s: %.1f\n", name, ($$1 + $$2) / 60 }' build/cpu-$$config.txt; \
	done; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true; \
	exit $$status

check: test core signoff

clean:
	rm -rf build
