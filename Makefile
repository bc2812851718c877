IVERILOG ?= iverilog
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test setup unit kit signoff pending sim floor tight offset-ends cmrr-mismatch supply-step clock-stop clock-loss datasheet-plots model-records crossings recovery gain-mismatch opguess sequencer logic flow layout layout-png

test: setup unit signoff pending

# Python packages that measure/, model/, flow/ and tests/ import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

signoff: sequencer layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

sim: setup sequencer layout
	signoff sim signoff/armodo.toml system --corner tt
	$(PYTHON) -m measure.plots sim build/signoff/armodo.sim.system/spec/system/tt/system.dat build/system_tt.png

# OUTSIDE CI
# The offset bench without mismatch at tt: the design's systematic residual and the numerical floor.
floor: sequencer layout
	signoff sim signoff/armodo.toml offset --corner tt --samples 0

# The offset bench at the tight settings (chgtol 1e-16, tmax 20 ns), floor and samples 1 and 2 at tt, against which
# the CI settings (chgtol 1e-13, trtol 3, tmax 100 ns) were checked.
tight: sequencer layout
	mkdir -p build/tight
	sed -e 's/chgtol=1e-13/chgtol=1e-16/' -e 's/tran 20n \([0-9]*u\) 0 100n/tran 20n \1 0 20n/' benches/offset.sp > build/tight/offset.sp
	grep -q 'chgtol=1e-16' build/tight/offset.sp && grep -q '^tran 20n [0-9]*u 0 20n$$' build/tight/offset.sp
	signoff sim benches/tight.toml offset --samples 0
	signoff sim benches/tight.toml offset --samples 2

# The offset set at the low end of CLK's high-time tolerance (2.495 us), 20 samples at every corner; the high
# end (2.505 us) is the sign-off run's own set.
offset-ends: sequencer layout
	mkdir -p build/ends
	sed 's/^\.param high_time = 2\.505u$$/.param high_time = 2.495u/' benches/offset.sp > build/ends/offset.sp
	grep -q '^\.param high_time = 2\.495u$$' build/ends/offset.sp
	signoff sim benches/ends.toml offset --out build/ends/low

# CMRR over the 20-sample mismatch set at tt, then samples 1 to the worst one at the other corners
cmrr-mismatch: sequencer layout
	signoff sim benches/cmrr_mismatch.toml cmrr --corner tt --out build/cmrr_mismatch/tt
	worst=$$($(PYTHON) -m measure.worst build/cmrr_mismatch/tt tt cmrr_db --lowest) && \
	signoff sim benches/cmrr_mismatch.toml cmrr --corner slow_cold,fast_hot --samples $$worst --out build/cmrr_mismatch/ends

# The macro's AVDD alone stepped by 0.1 V, at the three corners
supply-step: sequencer layout
	signoff sim benches/supplystep.toml supplystep --out build/supply_step

# CLK held low for 52.5 us during a run, two mismatch samples at every corner
clock-stop: sequencer layout
	signoff sim benches/clockstop.toml clockstop --out build/clock_stop

# The wake-up bench's clock loss at +10 mV, two mismatch samples at every corner
clock-loss: sequencer layout
	signoff sim benches/clockloss.toml wakeup --out build/clock_loss

# The datasheet's plots in doc/plots, from a sign-off run's folder and the offset set at 2.495 us (make
# offset-ends). Generated files, committed with this generator.
RUN ?= build/signoff/armodo
LABEL ?= $(RUN)
datasheet-plots:
	$(PYTHON) -m measure.plots datasheet $(RUN) doc/plots --low-end build/ends/low --label "$(LABEL)"

crossings: sequencer layout
	for bench in loop noise startup chopdrv lvlshift clkmon offset; do signoff sim benches/crossings.toml $$bench --samples 0 || exit 1; done

# Nodesets of the running macro for the benches that start from its operating point, from the offset bench's
# operating points at the three corners and at ff, 3.0 V, 105 C, which with fast_hot gives each node's supply
# slope. Rerun after a change that moves an operating point. The tables are the operating point at the start
# of each run, so a run that stops later still serves; opguess itself fails on a missing log or a failed
# operating point, and the old logs are removed first so that none is read twice.
OPLOGS = $(addsuffix /run.log,$(addprefix build/signoff/armodo.sim.offset/spec/offset/,tt slow_cold fast_hot)) \
	build/signoff/crossings.sim.offset/spec/offset/ff_3v0_105/run.log
opguess: sequencer layout
	rm -f $(OPLOGS)
	-signoff sim signoff/armodo.toml offset --samples 0
	-signoff sim benches/crossings.toml offset --corner ff_3v0_105 --samples 0
	$(PYTHON) -m measure.opguess $(OPLOGS) > build/opguess.inc
	$(PYTHON) -m measure.opguess --path xa $(OPLOGS) > build/opguess_body.inc
	mv build/opguess.inc build/opguess_body.inc benches/

recovery: sequencer layout
	signoff sim benches/recovery.toml recovery

gain-mismatch: sequencer layout
	signoff sim benches/mismatch.toml gain --samples 20

# One-second records of OUT at 0 and +/-10 mV from the model (offset, noise, ripple, seed 1) and the 0.1 Hz to
# 1 kHz input noise, from the model bench's parameters at each corner, into build/model_records.
MODEL_RUN = build/signoff/armodo.sim.model/spec/model
model-records: sequencer layout
	signoff sim signoff/armodo.toml model
	$(PYTHON) -m model.records $(MODEL_RUN)/*/parameters.json --out build/model_records

# What d_cosim loads (benches/sequencer.inc): the sequencer compiled for Icarus Verilog's VVP engine.
sequencer: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ rtl/sequencer.sv

logic:
	sh tb/run_logic.sh

# The sequencer through the kit's stock OpenROAD flow, into build/flow: route violations and each corner's slack.
flow: kit
	sh flow/run.sh

# The kit comes from the environment: PDK_ROOT must name the folder that holds ihp-sg13g2.
kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: export it as the folder that holds the ihp-sg13g2 kit" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "PDK_ROOT ($(PDK_ROOT)) holds no ihp-sg13g2 kit" >&2; exit 1; }

# The drawn core: Magic runs layout/core.tcl in a fresh build/magic (it would load an old core.mag), then
# EXTBlock goes over each rppd (Magic leaves it out). The kit's DRC and LVS in signoff/core.toml are the checks.
# Always rebuilt (seconds), so that a patched script is never judged by an older GDS.
layout: kit
	rm -rf build/magic && mkdir -p build/magic build/gds
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1 < /dev/null
	@grep -q "LAYOUT DONE" build/magic/magic.log || { tail -20 build/magic/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/magic/core_raw.gds build/gds/core.gds

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/gds/core.gds doc/core_layout.png
