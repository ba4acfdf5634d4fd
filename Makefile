# ------------------------------------------------------------------------------
# Makefile    build, benches and sign-off of the laneclock macro
# ------------------------------------------------------------------------------

SHELL   := /bin/bash
CONFIG  := signoff/laneclock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
PYTHON_EXE ?= python3
export TMPDIR ?= /tmp

.PHONY: all build layout netlist capacitance lint unit test signoff model loop logic-bench tuning supply spacing power startup counter sampler regulator dac_linearity clean

all: build

# ---------------------------------------------------------------- build

build: lint
	@echo "build: logic linted; benches build their own models from source"

lint:
	verilator --lint-only -Wall -Wno-MULTITOP rtl/*.sv --top-module laneclock_ctrl
	yosys -q -p "read_slang rtl/*.sv --top laneclock_ctrl; synth -top laneclock_ctrl; check -assert"

# ---------------------------------------------------------------- layout

layout:
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/ring.py build/layout/ring.gds

# Magic's netlist of the ring with parallel fingers and units merged, which
# every bench that holds the ring simulates
netlist: layout
	signoff extract signoff/ring.toml ring -D extracted= --to build/layout/magic
	python3 -m layout.merge build/layout/magic/ring.spice build/layout/ring.spice

# each ring node's extracted wiring load against the former 15 fF estimate
capacitance: netlist
	python3 -m layout.capacitance build/layout/ring.spice

# ---------------------------------------------------------------- tests

unit:
	python3 -m pytest -q tests

test: build unit netlist signoff

# every configuration runs, and any verdict but PASS or OPEN fails the target
signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# ---------------------------------------------------------------- benches one at a time

# the main job: search and lock at words 6, 7 and 8 in both modes on the model,
# with progress as it runs; a missed row is printed, not a make failure
model: netlist
	@python3 -m model.main --corner $(CORNER)

tuning supply spacing power startup counter sampler regulator dac_linearity loop: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic-bench:
	bash tb/logic.sh

clean:
	rm -rf build
