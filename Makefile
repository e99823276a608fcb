# ivrclk: `make` builds every view from source; `make test` runs every sign-off gate.
SHELL      := /bin/bash
PY         := $(CURDIR)/.venv/bin/python
PEXPY      := $(CURDIR)/.venv-pex/bin/python
JOBS       ?= $(shell nproc)
CELLS      := $(notdir $(patsubst %/manifest.yaml,%,$(wildcard cells/*/manifest.yaml)))
BUILD      := build/cells

.PHONY: all setup views gds pex liberty goldens test block clean
all: views

# --- environments ------------------------------------------------------------------------
.venv/ok: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -e .
	touch $@
.venv-pex/ok:
	PYENV_VERSION=3.12.1 python3.12 -m venv .venv-pex
	.venv-pex/bin/pip install -q uv
	.venv-pex/bin/uv pip install -q --python .venv-pex/bin/python klayout-pex==0.6.12
	touch $@
setup: .venv/ok .venv-pex/ok

# --- per-cell views ----------------------------------------------------------------------
# GDS from the cell's klayout.db script over the kit's rule table
$(BUILD)/%/%.gds: cells/%/layout.py cells/%/manifest.yaml ivrclk/layout.py ivrclk/rules.py ivrclk/layers.py .venv/ok
	$(PY) -m ivrclk.layout $*
gds: $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)

# Liberty from our own ngspice benches (extracted netlist once the cell has a layout) into build/lib/;
# `make goldens` is the one target that rewrites the committed views/lib/*.lib, views/doc/*.
liberty: .venv/ok
	IVRCLK_WORKERS=$(JOBS) $(PY) -m ivrclk.liberty
goldens: .venv/ok .venv-pex/ok
	IVRCLK_WORKERS=$(JOBS) $(PY) -m ivrclk.liberty --update

clean:
	rm -rf build
