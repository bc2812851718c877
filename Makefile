# Armodo: build, simulate and sign off. Relative paths only; run from the project's root.
#
#   make test      unit tests, then signoff run on every configuration in signoff/, then the pending list
#   make sim       the whole circuit with the sequencer at the typical corner (system bench), its figures
#   make floor     the offset bench once without mismatch at tt: the numerical floor of the offset figure
#   make crossings the short benches at the crossings of the ranges (outside CI)
#   make logic     the sequencer's self-checking bench and reset test (Icarus), prints failures = N
#   make sequencer what d_cosim loads (build/sequencer.vvp)
#   make layout    the drawn core, build/gds/core.gds, from layout/core.tcl (Magic) and layout/extblock.py
#   make layout-png  doc/core_layout.png from build/gds/core.gds

IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending sim floor crossings sequencer logic layout layout-png

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

sim: sequencer
	signoff sim signoff/armodo.toml system --corner tt

floor: sequencer
	signoff sim signoff/armodo.toml offset --corner tt --samples 0

crossings:
	for bench in loop noise startup; do signoff sim benches/crossings.toml $$bench || exit 1; done

# What d_cosim loads (benches/sequencer.inc): the sequencer compiled for
# Icarus Verilog's VVP engine, run by ngspice's ivlng.
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ rtl/sequencer.sv

# The sequencer's self-checking bench and reset test in Icarus; prints "failures = N".
logic:
	sh tb/run_logic.sh

# The drawn core: Magic runs layout/core.tcl in a fresh build/magic (it would load an old core.mag), which
# stops on a Metal2-4 clash between nets; then EXTBlock goes over each rppd (Magic leaves it out).
# Always rebuilt (seconds), so that a patched script is never judged by an older GDS.
layout:
	rm -rf build/magic && mkdir -p build/magic build/gds
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@grep -q "LAYOUT DONE conflicts=0" build/magic/magic.log || { tail -20 build/magic/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/magic/core_raw.gds build/gds/core.gds

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/core.gds doc/core_layout.png
