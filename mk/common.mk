# Shared make machinery: the Python venv and the ibris CLI. Included by the top Makefile.
SHELL      := /bin/bash
VENV       := .venv
PY         := $(VENV)/bin/python
IBRIS      := $(PY) -m ibris
# the build folder the Python side uses (IBRIS_BUILD, ibris/paths.py), so make's own paths agree with it
BUILD      := $(or $(IBRIS_BUILD),build)
JOBS       ?= $(shell nproc)
export PYTHONDONTWRITEBYTECODE := 1

# The venv is rebuilt whenever the pinned requirements change.
$(VENV)/.stamp: requirements.txt
	@test -x $(PY) || python3 -m venv $(VENV)
	@$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/.stamp
.PHONY: venv pdk

# One-line error instead of a trace when the kit or a tool is missing.
pdk:
	@$(IBRIS) pdk
	@$(IBRIS) tools
