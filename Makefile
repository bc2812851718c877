IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending sim floor tight crossings recovery gain-mismatch opguess sequencer logic layout layout-png

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

sim: sequencer layout
	signoff sim signoff/armodo.toml system --corner tt

# OUTSIDE CI
# The offset bench without mismatch at tt: the design's systematic residual and the numerical floor.
floor: sequencer layout
	signoff sim signoff/armodo.toml offset --corner tt --samples 0

# The offset bench at the tight settings (chgtol 1e-16, tmax 20 ns), floor and samples 1 and 2 at tt, against which
# the CI settings (chgtol 1e-13, trtol 3, tmax 100 ns) were checked.
tight: sequencer layout
	mkdir -p build/tight
	sed -e 's/chgtol=1e-13/chgtol=1e-16/' -e 's/tran 20n \([0-9]*u\) 0 100n/tran 20n \1 0 20n/' benches/offset.sp > build/tight/offset.sp
	signoff sim benches/tight.toml offset --samples 0
	signoff sim benches/tight.toml offset --samples 2

crossings: sequencer layout
	for bench in loop noise startup chopdrv lvlshift offset; do signoff sim benches/crossings.toml $$bench --samples 0 || exit 1; done

# Nodesets of the running macro for the benches that start from its operating point, from the offset bench's
# operating points at the three corners. Rerun after a change that moves an operating point.
OPLOGS = $(addsuffix /run.log,$(addprefix build/signoff/armodo.sim.offset/spec/offset/,tt slow_cold fast_hot))
opguess: sequencer layout
	signoff sim signoff/armodo.toml offset --samples 0
	$(PYTHON) -m measure.opguess $(OPLOGS) > build/opguess.inc
	$(PYTHON) -m measure.opguess --path xa $(OPLOGS) > build/opguess_body.inc
	mv build/opguess.inc build/opguess_body.inc benches/

recovery: sequencer layout
	signoff sim benches/recovery.toml recovery

gain-mismatch: sequencer layout
	signoff sim benches/mismatch.toml gain --samples 20

# What d_cosim loads (benches/sequencer.inc): the sequencer compiled for Icarus Verilog's VVP engine.
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ rtl/sequencer.sv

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
