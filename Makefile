HOST_PYTHON ?= python3
VENV    := build/venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  ?= signoff/shielded_sh.toml
CELLS   := $(wildcard cells/*.yaml)

# bash for pipefail and PIPESTATUS in the sign-off recipe
SHELL := bash

.PHONY: all test pytest signoff clean

# BUILD
all: $(VENV)/.installed
	$(PYTHON) -m siklet build --out build $(CELLS)

# The venv sees the system's site-packages, which carry klayout and PyYAML.
$(VENV)/.installed: pyproject.toml
	[ -x $(VENV)/bin/python ] || $(HOST_PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-input --disable-pip-version-check -e ".[test]"
	$(VENV)/bin/python -c 'import siklet, yaml, klayout.db, pytest'
	touch $@

# TESTS
test: all pytest signoff

# pytest's exit 5 (no test collected) fails like any other
pytest: all
	$(PYTHON) -m pytest -q tests/cases || { rc=$$?; \
	  if [ $$rc -eq 5 ]; then echo "make test: pytest collected no test" >&2; fi; exit $$rc; }

# Only a last line of SIGNOFF PASS or SIGNOFF OPEN passes. FAIL (1), ERROR (2) or no verdict fails.
signoff: all pytest
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff-run.log; rc=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 build/signoff-run.log); \
	case "$$last" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$rc ;; \
	  *) echo "make test: signoff ended on '$$last' (exit $$rc)" >&2; exit 1 ;; \
	esac

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
