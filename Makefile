# -----------------------------------------------------------------------------
# Makefile  build, extraction, tests and sign-off of sg13pa
# -----------------------------------------------------------------------------
# sg13pa: SG13G2 mm-wave PA primitives and the 60 GHz output stage.
#   make         venvs, every layout and netlist of the default design, hand-analysis summary
#   make extract the own extracted netlists (EXTRACT_CELLS) in build/extract/
#   make check   make; unit tests; guard-ring check; signoff run of every configuration; cross-checks; pending list
PY311   ?= python3.11
# klayout-pex installs on Python 3.12 only
PY312   ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VERSION := 0.6.12
VENV_PEX := .venv-pex
VENV    := .venv
PY      := $(VENV)/bin/python
NPROC   := $(shell nproc)
CONFIGS := signoff/prims.toml

.PHONY: all kit venv venv-pex layout hand figures doc extract test rings signoff crosscheck check pending clean
all: layout figures doc hand venv-pex

SOURCES := pyproject.toml $(shell find src design -name '*.py' -o -name '*.toml' -o -name '*.j2')

$(VENV)/.installed: pyproject.toml
	$(PY311) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip==24.3.1
	$(PY) -m pip install --quiet -e .
	touch $@
venv: $(VENV)/.installed

# kpex (klayout-pex) for the own extraction (sg13pa.extract), in a venv of its own
$(VENV_PEX)/.installed:
	@test -x $(PY312) || { echo "error: $(PY312) not found: klayout-pex needs Python 3.12"; exit 1; }
	rm -rf $(VENV_PEX)
	$(PY312) -m venv $(VENV_PEX)
	$(VENV_PEX)/bin/python -m pip install --quiet klayout-pex==$(KPEX_VERSION)
	$(VENV_PEX)/bin/kpex --version
	touch $@
venv-pex: $(VENV_PEX)/.installed

# The kit: a one-line error, not a Python traceback, when PDK_ROOT does not hold SG13G2
kit:
	@test -n "$$PDK_ROOT" || { echo "error: PDK_ROOT is not set: export PDK_ROOT=<the folder holding ihp-sg13g2>, e.g. /opt/pdk"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: no SG13G2 kit at $$PDK_ROOT/ihp-sg13g2 (PDK_ROOT=$$PDK_ROOT)"; exit 1; }

# Stamps: a second `make` with nothing changed does no work again.
build/.layout: $(VENV)/.installed $(SOURCES) | kit
	$(PY) -m sg13pa.build
	touch $@
layout: build/.layout

# The summary is printed whatever the outcome; a figure past its limit or a missing input fails.
build/.hand: build/.layout
	$(PY) -m sg13pa.hand.summary > build/hand_summary.txt; s=$$?; cat build/hand_summary.txt; exit $$s
	touch $@
hand: build/.hand

build/.figures: build/.layout
	for c in t_npn_array t_npn_array_split t_mirror_cc t_mirror_cc_n t_wilson_bias t_guard_ring t_rppd t_rppd_ratio t_cmim_array t_cmim_array_cin t_cmim_array_cout t_cmim_array_c2f t_tm_stub t_tm_stub_out t_tm_stub_sh t_tm_stub_2f; do $(PY) -m sg13pa.tech.render build/gds/$$c.gds build/fig/$$c.png; done
	touch $@
figures: build/.figures

# Generated datasheet tables; doc/prims/npn_array_figures.md is the committed copy (signoff's rebuilt check)
build/doc/npn_array_figures.md: build/.layout
	$(PY) -m sg13pa.hand.npn_array_doc $@
doc: build/doc/npn_array_figures.md

# The own extracted netlist of each cell that signoff takes as `extracted` (cells with a stub)
EXTRACT_CELLS ?= t_tm_stub t_tm_stub_out t_tm_stub_sh t_tm_stub_2f t_wilson_bias
extract: build/.layout $(VENV_PEX)/.installed
	$(PY) -m sg13pa.extract $(EXTRACT_CELLS)

test: all
	$(PY) -m pytest -q -m "not after_signoff"

# The guard-ring layout check on every built cell with devices (npn13G2 or MOS): each prints a
# line per device and a verdict; any device outside a ring fails the target after all have run.
RING_CELLS := t_npn_array t_npn_array_split t_npn_array_nx3 t_mirror_cc t_mirror_cc_n t_wilson_bias t_guard_ring
rings: all
	@s=0; for c in $(RING_CELLS); do $(PY) -m sg13pa.checks.guard_ring build/gds/$$c.gds || s=1; done; exit $$s

# Each configuration whole; a last line other than SIGNOFF PASS or SIGNOFF OPEN fails the target.
signoff: all extract
	@for c in $(CONFIGS); do \
	  t0=$$(date +%s); \
	  signoff run $$c -j $(NPROC) -v | tee build/$$(basename $$c .toml).signoff.txt; \
	  echo "signoff run $$c: $$(( $$(date +%s) - t0 )) s on $(NPROC) cores"; \
	  tail -n 1 build/$$(basename $$c .toml).signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

crosscheck: signoff
	$(PY) -m pytest -q -m after_signoff

pending:
	@echo "== signoff/pending: open items =="
	@grep -v '^#' signoff/pending | sed '/^$$/d'

check: test rings signoff crosscheck pending

clean:
	rm -rf build
