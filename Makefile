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

.PHONY: setup typ corner sense loop trim patterns layout pytest signoff test clean

# ---------------------------------------------------------------- set-up

setup: $(SETUP)

$(SETUP): requirements.txt
	@for tool in ngspice iverilog signoff; do \
	    command -v $$tool >/dev/null || { echo "$$tool is not on PATH" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# ---------------------------------------------------------------- benches

typ: setup rtl
	signoff sim $(CONFIG) typ --corner tt

corner sense loop: setup rtl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

trim: setup rtl
	signoff sim $(CONFIG) trim --corner $(CORNER)

patterns: setup
	$(PYTHON) -m sortail.patterns

# ---------------------------------------------------------------- layout

layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with the klayout module)" >&2; exit 1; }
	$(PYTHON_EXE) layout/core.py

# ---------------------------------------------------------------- tests and sign-off

pytest: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	    cat build/signoff/$$(basename $$config .toml)/spec/table.md || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
