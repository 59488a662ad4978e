# olguard flows. `make main` generates, verifies and simulates; `make test` runs every check.
# Both set themselves up (cargo build, Python venv) on a fresh machine.
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
# Never -march=native (gcc 12.2 miscompiles under it on some hosts).
export CFLAGS := -O2
VENV := venv
PY := $(VENV)/bin/python
BIN := target/release/olguard

# `make` alone prints this list and does nothing else (it used to run `plots` and rewrite docs/img).
.PHONY: help
help:
	@echo "olguard flows (PDK=$(PDK), PDK_ROOT=$(PDK_ROOT)):"
	@echo "  make setup        cargo build --release and the Python venv"
	@echo "  make main         generate, verify and simulate everything (about 62 min on 2 cores: README)"
	@echo "  make test         every check: cargo fmt/clippy/test and pytest (CI: bash .ci/run)"
	@echo "  make test-rust    cargo fmt --check, clippy -D warnings, cargo test --release"
	@echo "  make test-py      pytest"
	@echo "  make signoff      sign-off table, short form (FULL=1: every corner) -> build/signoff.md"
	@echo "  make plots        the datasheet figures -> docs/img/*.png"
	@echo "  make va           Verilog-A views -> build/va/*.osdi; make va-fit refits va/*.va"
	@echo "  make xschem       the xschem bench in the GUI (kit selected, views generated)"
	@echo "  make sweep | fuzz | mc | pad33-sweep | pex-venv | clean"

# The datasheet's figures -> docs/img/*.png (pad33_area_vs_stress needs `make pad33-sweep` first)
.PHONY: plots
plots: setup
	cd py && ../$(PY) plots.py --out $(CURDIR)/docs/img

.PHONY: setup main test test-rust test-py sweep fuzz clean

setup: $(BIN) $(VENV)/.done sysdeps

# Debian packages the checks use that a fresh machine of the project's kind lacks: xvfb (the
# xschem GUI test runs xschem under Xvfb). Installed only where missing (CI and sessions run as
# root; elsewhere install it by hand).
.PHONY: sysdeps
sysdeps:
	@command -v xvfb-run >/dev/null || { apt-get update -qq && apt-get install -y -qq xvfb >/dev/null; }

$(BIN): Cargo.toml $(shell find src -name '*.rs')
	cargo build --release

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

main: setup pex-venv
	cd py && ../$(PY) flow.py

test-rust:
	cargo fmt --check
	cargo clippy --release --all-targets -- -D warnings
	cargo test --release

test-py: setup
	$(VENV)/bin/pytest

test: setup pex-venv test-rust test-py

# Long run: 10 random legal parameter sets per primitive (seed SEED), full DRC and LVS.
SEED ?= 1
sweep: setup
	mkdir -p build && cd py && ../$(PY) sweep.py 10 $(SEED) $(CURDIR)/build/sweep > $(CURDIR)/build/sweep.list
	$(PYTHON_EXE) verify/drc.py build/sweep/drc $$(cat build/sweep.list)
	$(PYTHON_EXE) verify/lvs.py build/sweep/lvs $$(grep -v -e /pring -e /nring build/sweep.list)

# Long property run of the CLI's entry: CASES random and malformed parameter files (seed SEED).
CASES ?= 100000
fuzz:
	OLGUARD_PROPTEST_CASES=$(CASES) OLGUARD_PROPTEST_SEED=$(SEED) cargo test --release --test properties -- --ignored proptest_long --nocapture

clean:
	rm -rf build target $(VENV) $(KPEX_VENV)

# Extraction: klayout-pex needs Python 3.12 (the machine's pyenv has it); its own venv.
PY312 ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV := kpex

.PHONY: pex-venv
pex-venv: $(KPEX_VENV)/.done

$(KPEX_VENV)/.done: requirements-pex.txt
	$(PY312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install -q -r requirements-pex.txt
	touch $@

# pad33 design-space sweep: area against worst gate stress (schematic and extracted) -> build/pad33_sweep.md
.PHONY: pad33-sweep
pad33-sweep: setup pex-venv
	mkdir -p build && cd py && ../$(PY) pad33_sweep.py $(CURDIR)/build/pad33_sweep.md

# The figures not yet met (spec/open.csv): CI prints them at its end, whatever the outcome.
.PHONY: open release pex
open:
	@cd py && python3 -c 'import worstcase; worstcase.print_open()'

# A release is cut only while spec/open.csv is empty: the signed-off views of every block into
# build/release/ (never committed).
release: setup
	@cd py && python3 -c 'import sys, worstcase; sys.exit(1 if worstcase.print_open() else 0)' \
	  || { echo "release refused: spec/open.csv holds figures not yet met"; exit 1; }
	for b in $$($(BIN) list --blocks); do $(BIN) gen $$b --preset default --out build/release; done

# The wrapped extraction of a block, with its own ports: build/pex/CELL_pex.spice (CELL=pad33|ref8)
CELL ?= pad33
pex: setup pex-venv
	cd py && ../$(PY) pex_cell.py $(CELL)

# One sign-off table for both blocks (short form; FULL=1 for every corner) -> build/signoff.md
.PHONY: signoff
signoff: setup pex-venv
	cd py && ../$(PY) signoff.py $(if $(FULL),--full) --md $(CURDIR)/build/signoff.md --datasheet
	cd py && ../$(PY) datasheet.py

# ref8 branch mismatch, long Monte Carlo: N runs, seed SEED (the suite runs 40)
N ?= 200
.PHONY: mc
mc: setup
	cd py && ../$(PY) ref8_mc.py $(N) $(SEED)

# Verilog-A behavioural views (va/*.va) compiled by OpenVAF into build/va/*.osdi (never committed).
# --target_cpu generic: OpenVAF's default target is the host CPU.
OPENVAF ?= openvaf
VA_SRC := $(wildcard va/*.va)
VA_OSDI := $(patsubst va/%.va,build/va/%.osdi,$(VA_SRC))

.PHONY: va
va: $(VA_OSDI)

build/va/%.osdi: va/%.va
	mkdir -p build/va
	$(OPENVAF) --target_cpu generic $< -o $@

# The xschem bench (xschem/tb_olguard.sch) in the GUI: xschem/xschemrc selects the kit (the
# machine's default $PDK may be another) and puts xschem/ on the library path; the symbols read
# the views generated here through $OLGUARD_VIEWS.
XSCHEM_VIEWS := $(CURDIR)/build/xschem_views
.PHONY: xschem
xschem: setup
	$(BIN) gen pad33 --preset default --out $(XSCHEM_VIEWS)
	$(BIN) gen ref8 --preset default --out $(XSCHEM_VIEWS)
	mkdir -p build/xschem_run && cd build/xschem_run && \
	  OLGUARD_VIEWS=$(XSCHEM_VIEWS) xschem --rcfile $(CURDIR)/xschem/xschemrc $(CURDIR)/xschem/tb_olguard.sch

# Refit the Verilog-A views from the blocks as generated now, at tt and the extreme corners
# (py/va_views.py: the fitted sections of va/*.va; tests/test_va.py fails while they are stale).
.PHONY: va-fit
va-fit: setup
	cd py && ../$(PY) va_views.py fit
