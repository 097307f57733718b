# ----------------------------------------------------------------------------
# Makefile    benches, tests and sign-off of sortail
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG  := signoff/sortail.toml
SETUP   := build/setup.stamp

.DEFAULT_GOAL := typ

include mk/rtl.mk

CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_passives_low ff_passives_high ff_hot_low_supply ff_hot_high_supply \
                    ss_low_core_high_anode ff_high_core_low_anode
CROSSING_BENCHES := corner sense loop swing trim drift

.PHONY: setup typ corner sense loop swing supply trim drift constant model eye logic flow crossings patterns layout \
        pytest signoff plots test clean

# ---------------------------------------------------------------- set-up

setup: $(SETUP)

$(SETUP): requirements.txt
	@for tool in ngspice iverilog verilator signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# ---------------------------------------------------------------- benches

typ: setup rtl layout
	signoff sim $(CONFIG) typ --corner tt

corner sense loop swing supply: setup rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

trim drift constant model: setup rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The model bench at one corner, then its PRBS7 eye as a PNG in build/eye
eye: setup rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/eye/$(CORNER)
	$(PYTHON) doc/plots.py build/eye --eye build/eye/$(CORNER)/spec/model/$(CORNER)/eye.npz --corner $(CORNER)

# The RTL alone, in Icarus, so no corner and no layout
logic: setup
	signoff sim $(CONFIG) logic

# Every bench at every crossing, one run each. Outside CI: the results are
# kept in the design notes.
crossings: setup rtl layout
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner \
	        --out build/crossings/$$bench.$$corner || exit 1; \
	done; done

patterns: setup
	$(PYTHON) -m sortail.patterns

# ---------------------------------------------------------------- layout

layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) layout/core.py

# ---------------------------------------------------------------- flow

flow: setup
	signoff sim $(CONFIG) $@ --out build/signoff/$@

# ---------------------------------------------------------------- tests and sign-off

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	    cat build/signoff/$$(basename $$config .toml)/spec/table.md || exit 1; \
	done

# The datasheet's plots, made again from this run, so that a broken generator fails.
plots: setup
	$(PYTHON) doc/plots.py build/plots

test: pytest signoff plots

clean:
	rm -rf build
