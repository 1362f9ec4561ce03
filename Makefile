# ==============================================================
# Makefile  Environment, builds, tests and sign-off
# ==============================================================

SHELL       := bash
.SHELLFLAGS := -euo pipefail -c
.ONESHELL:

# Stages run one at a time, because the tests and the signoff runs
# read what the builds leave in build/.
.NOTPARALLEL:

# --------------------------------------------------------------
# settings
# --------------------------------------------------------------

# Look in pyenv's versions before asking uv, because 'uv python find'
# stops at pyenv's python3.12 shim when 3.12 is not the active version.
PYENV_ROOT ?= $(shell pyenv root 2>/dev/null)
PYTHON312  ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python) \
                          $(shell $(UV) python find 3.12 2>/dev/null))
UV         ?= uv
VENV       := .venv
PY         := $(VENV)/bin/python
LAYERS     := ihp-gdsfactory==2.0.1

SIGNOFF    ?= signoff
CONFIG     := signoff/uglift.toml
PITCHES    := 10 20

BUILDS     := $(addprefix build-,$(PITCHES))
SIGNOFFS   := $(addprefix signoff-,$(PITCHES))
VIEWS      := $(addprefix views-,$(PITCHES))

# Every stage prints its wall time when it ends, pass or fail, and adds
# a row (stage, seconds, exit code) to $(STAGE_LOG) when one is given.
stage = trap '$(if $(STAGE_LOG),echo "$(1) $$SECONDS $$?" >> "$(STAGE_LOG)"; )echo "stage $(1): $$SECONDS s"' EXIT

.PHONY: all env test pytest views clean distclean $(BUILDS) $(SIGNOFFS) $(VIEWS)

all: signoff-10

# --------------------------------------------------------------
# environment
# --------------------------------------------------------------

env: $(VENV)/.stamp

$(VENV)/.stamp: pyproject.toml
	@$(call stage,env)
	if [ -z "$(PYTHON312)" ]; then
	  echo "error: no Python 3.12 from pyenv or 'uv python find 3.12', set PYTHON312" >&2
	  exit 1
	fi
	if ! command -v $(UV) >/dev/null; then
	  echo "error: $(UV) not found, install it with 'python3 -m pip install uv'" >&2
	  exit 1
	fi
	$(UV) venv --clear -p $(PYTHON312) $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install -e .
	VIRTUAL_ENV=$(VENV) $(UV) pip install --no-deps $(LAYERS)
	touch $@

# --------------------------------------------------------------
# library
# --------------------------------------------------------------

$(BUILDS): build-%: $(VENV)/.stamp
	@$(call stage,build-$*)
	$(PY) -m uglift.cli build --k $*

views: $(VIEWS)

$(VIEWS): views-%: build-%
	$(PY) -m uglift.cli views --k $*

# --------------------------------------------------------------
# tests and sign-off
# --------------------------------------------------------------

pytest: $(VENV)/.stamp
	@$(call stage,pytest)
	$(PY) -m pytest

$(SIGNOFFS): signoff-%: build-%
	@$(call stage,signoff-$*)
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) -D k=$* 2>&1 | tee build/signoff-k$*.log

test: env $(BUILDS) pytest $(SIGNOFFS)

# --------------------------------------------------------------
# housekeeping
# --------------------------------------------------------------

clean:
	rm -rf build .pytest_cache *.egg-info

distclean: clean
	rm -rf $(VENV)
