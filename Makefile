# ivrclk: `make` builds every view from source into build/; `make test` runs every sign-off gate;
# `make goldens` is the one target that rewrites the committed views (views/).
SHELL   := /bin/bash
PY      := $(CURDIR)/.venv/bin/python
JOBS    ?= $(shell nproc)
CELLS   := $(notdir $(patsubst %/manifest.yaml,%,$(wildcard cells/*/manifest.yaml)))
B       := build/cells
GDS     := $(foreach c,$(CELLS),$(B)/$(c)/$(c).gds)
PEX     := $(foreach c,$(CELLS),$(B)/$(c)/pex/$(c).pex.spice)
# the kit's rule table too: the layout reads it by rule name (ivrclk/rules.py)
RULE_TABLE := $(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json)
LAYOUT_SRC := ivrclk/layout.py ivrclk/rulecheck.py ivrclk/rules.py ivrclk/layers.py spec.yaml $(RULE_TABLE)
LCLAYOUT_SRC := ivrclk/lclayout_run.py ivrclk/lclayout_launch.py ivrclk/lclayout_tech.py ivrclk/lclayout_frame.py \
                ivrclk/cdl.py cells/%/%.cdl .venv-lclayout/ok
# a manifest's layout.<field> (route, script), read without Python so make stays fast
layout_field = $(shell sed -n '/^layout:/,/^[^ \#]/s/^  $(2): *\([^ \#]*\).*/\1/p' cells/$(1)/manifest.yaml)
export TMPDIR := /tmp

.PHONY: all setup gds pex lef liberty verilog datasheet block goldens test clean
all: setup gds pex lef liberty datasheet

# --- environments: the project's venv (3.11), klayout-pex's (3.12), lclayout's (3.11) ---------------------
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
# lclayout (LibreCell) 0.0.18 for the lclayout route; klayout 0.30 breaks its notch filling, so 0.29.12.
# Python 3.12: its router keys sets by tuples holding None, and before 3.12 hash(None) is the object's
# address, so the same placement routed differently run to run (lclayout_launch.py checks the version)
.venv-lclayout/ok:
	PYENV_VERSION=3.12.1 python3.12 -m venv .venv-lclayout
	.venv-lclayout/bin/pip install -q lclayout==0.0.18 klayout==0.29.12
	touch $@
setup: .venv/ok .venv-pex/ok .venv-lclayout/ok

# --- per-cell views ---------------------------------------------------------------------
# GDS by the manifest's layout.route: a klayout.db script over the kit's rule table, or lclayout
# routing a stored placement; either way the GDS depends on the layout source the manifest names.
define cell_rules
$(B)/$(1)/$(1).gds: cells/$(1)/$(call layout_field,$(1),script) cells/$(1)/manifest.yaml $(LAYOUT_SRC) .venv/ok \
    $(if $(filter lclayout,$(call layout_field,$(1),route)),$(subst %,$(1),$(LCLAYOUT_SRC)))
	$(PY) -m ivrclk.layout $(1)
# klayout-pex 2.5D RC against the hand CDL
$(B)/$(1)/pex/$(1).pex.spice: $(B)/$(1)/$(1).gds cells/$(1)/$(1).cdl ivrclk/pex.py .venv-pex/ok
	$(PY) -m ivrclk.pex $(1)
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))
gds: $(GDS)
pex: $(PEX)

# LEF regenerated into build/ and compared with the committed one
lef: $(GDS)
	$(PY) -m ivrclk.lef
# Liberty from our own ngspice benches on the extracted netlist, into build/
liberty: $(PEX)
	$(PY) -m ivrclk.liberty --jobs $(JOBS)
datasheet: liberty
	$(PY) -m ivrclk.datasheet
# the routed block (ORFS), its DRC, LVS and STA
block: $(GDS)
	$(PY) -m ivrclk.block

# --- the committed views -------------------------------------------------------------------
goldens: $(PEX)
	$(PY) -m ivrclk.lef --update
	$(PY) -m ivrclk.liberty --update --jobs $(JOBS)
	$(PY) -m ivrclk.verilog
	$(PY) -m ivrclk.compare_kit --delay-gates --update --jobs $(JOBS)
	$(PY) -m ivrclk.datasheet --update
	$(PY) -m ivrclk.bench_cost --update
	$(PY) -m ivrclk.unmet

# --- sign-off ----------------------------------------------------------------------------------
test: setup gds pex
	$(PY) -m pytest -n $(JOBS) --jobs $(JOBS) --dist loadfile -q -p no:cacheprovider

clean:
	rm -rf build
