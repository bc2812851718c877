# Armodo: build, simulate and sign off. Relative paths only; run from the project's root.
#
#   make test      unit tests, then signoff run on every configuration in signoff/, then the pending list
#   make sim       the whole circuit with the sequencer at the typical corner (system bench), its figures
#   make floor     the offset bench once without mismatch at tt: the numerical floor of the offset figure
#   make crossings the short benches at the crossings of the ranges (outside CI)
#   make logic     the sequencer's self-checking bench and reset test (Icarus), prints failures = N
#   make sequencer what d_cosim loads (build/sequencer.vvp)

IVERILOG ?= iverilog
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending sim floor crossings sequencer logic

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

sim: sequencer
	signoff sim signoff/armodo.toml system --corner tt

floor: sequencer
	signoff sim signoff/armodo.toml offset --corner tt --samples 0

crossings:
	for bench in loop noise startup lvlshift; do signoff sim benches/crossings.toml $$bench || exit 1; done

# What d_cosim loads (benches/sequencer.inc): the sequencer compiled for
# Icarus Verilog's VVP engine, run by ngspice's ivlng.
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ rtl/sequencer.sv

# The sequencer's self-checking bench and reset test in Icarus; prints "failures = N".
logic:
	sh tb/run_logic.sh
