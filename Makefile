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

# Take the uv on PATH only when it runs, because a pyenv shim stays on
# PATH for versions that lack uv. Otherwise uv is installed in $(TOOLS).
TOOLS      := .tools
ifndef UV
UV         := $(if $(shell uv --version 2>/dev/null),uv,$(TOOLS)/bin/uv)
endif

# Look in pyenv's versions before asking uv, because 'uv python find'
# stops at pyenv's python3.12 shim when 3.12 is not the active version.
PYENV_ROOT ?= $(shell pyenv root 2>/dev/null)
PYTHON312  ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python) \
                          $(shell $(UV) python find 3.12 2>/dev/null))
VENV       := .venv
PY         := $(VENV)/bin/python
LAYERS     := ihp-gdsfactory==2.0.1

SIGNOFF    ?= signoff
CONFIG     := signoff/uglift.toml
PITCHES    := 10 20

BUILDS     := $(addprefix build-,$(PITCHES))
SIGNOFFS   := $(addprefix signoff-,$(PITCHES))
VIEWS      := $(addprefix views-,$(PITCHES))
JOBS       ?= $(shell nproc)

# Verilog takes its path delays from this library
TIMING_LIB := build/k10/lib/uglift_k10_tt.lib

# Every stage prints its wall time when it ends, pass or fail, and adds
# a row (stage, seconds, exit code) to $(STAGE_LOG) when one is given.
stage = trap '$(if $(STAGE_LOG),echo "$(1) $$SECONDS $$?" >> "$(STAGE_LOG)"; )echo "stage $(1): $$SECONDS s"' EXIT

.PHONY: all env test pytest views characterise leakage compare compare-stack clean distclean $(BUILDS) $(SIGNOFFS) $(VIEWS)

# The dense pitch alone
all: PITCHES := 10
all: env build-10 characterise signoff-10

# --------------------------------------------------------------
# environment
# --------------------------------------------------------------

env: $(VENV)/.stamp

# Install uv as a prerequisite, not inside the env recipe, because make
# expands PYTHON312 (and with it 'uv python find') before a recipe runs.
$(VENV)/.stamp: pyproject.toml | $(filter $(TOOLS)/%,$(UV))
	@$(call stage,env)
	if [ -z "$(PYTHON312)" ]; then
	  echo "error: no Python 3.12 from pyenv or 'uv python find 3.12', set PYTHON312" >&2
	  exit 1
	fi
	$(UV) --version
	$(UV) venv --clear -p $(PYTHON312) $(VENV)
	VIRTUAL_ENV=$(VENV) $(UV) pip install -e .
	VIRTUAL_ENV=$(VENV) $(UV) pip install --no-deps $(LAYERS)
	touch $@

# Skip pip's cache and keep rustup's settings in $(TOOLS), so that
# nothing is written outside the clone. pip runs 'rustc --version' for
# its user agent, and a rustup proxy writes its settings to the home.
$(TOOLS)/bin/uv:
	rm -rf $(TOOLS)
	PIP_NO_CACHE_DIR=1 PIP_ROOT_USER_ACTION=ignore RUSTUP_HOME=$(TOOLS)/rustup \
	  python3 -m pip install --disable-pip-version-check --quiet --target $(TOOLS) uv

# --------------------------------------------------------------
# library
# --------------------------------------------------------------

$(BUILDS): build-%: $(VENV)/.stamp
	@$(call stage,build-$*)
	$(PY) -m uglift.cli build --k $*

# Extraction takes seconds, so it runs inside the characterisation
# stage. Each corner and pitch is one ngspice session.
characterise: $(VENV)/.stamp
	@$(call stage,characterise)
	for k in $(PITCHES); do
	  $(SIGNOFF) extract $(CONFIG) -D k=$$k --to build/k$$k/extracted \
	    $$($(PY) -m uglift.cli library)
	done
	$(PY) -m uglift.characterise --k $(PITCHES) --jobs $(JOBS)
	$(PY) -m uglift.cli verilog --lib $(TIMING_LIB)
	$(PY) -m uglift.benches.leakage --k $(PITCHES) --jobs $(JOBS) --check

# The leakage table of the datasheet, after characterise
leakage:
	$(PY) -m uglift.benches.leakage --k $(PITCHES) --jobs $(JOBS) --doc doc/leakage.rst --check

views: $(VIEWS)

$(VIEWS): views-%:
	$(PY) -m uglift.cli views --k $*

# --------------------------------------------------------------
# tests and sign-off
# --------------------------------------------------------------

pytest: $(VENV)/.stamp
	@$(call stage,pytest)
	$(PY) -m pytest

$(SIGNOFFS): signoff-%:
	@$(call stage,signoff-$*)
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) -D k=$* 2>&1 | tee build/signoff-k$*.log

test: env $(BUILDS) characterise pytest $(SIGNOFFS)

# --------------------------------------------------------------
# comparison with the kit's cells
# --------------------------------------------------------------

compare: build-10
	@$(call stage,compare)
	$(PY) -m uglift.characterise.compare --k 10 --jobs $(JOBS)

# lsstk_n2 beside lsup_x1, after characterise
compare-stack:
	@$(call stage,compare-stack)
	$(PY) -m uglift.characterise.compare_stack --k 10

# --------------------------------------------------------------
# housekeeping
# --------------------------------------------------------------

clean:
	rm -rf build .pytest_cache *.egg-info

distclean: clean
	rm -rf $(VENV) $(TOOLS)
