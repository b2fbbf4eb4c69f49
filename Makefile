# Leeway-clockgen: the main job (`make`) and the tests (`make test`)

SHELL   := /bin/bash
CONFIG  := signoff/leeway.toml
VENV    := build/venv
PY      := $(VENV)/bin/python
RTL     := $(sort $(wildcard rtl/*.sv))
LOOPRUN := build/signoff/leeway.sim.loop/spec/loop/tt/loop

.PHONY: all main plots test rtl-test connectivity model-test noise-test loop-test signoff gds layout blocks crossings drift logic-fits clean

all: main

# --- main job: the loop at tt, its plot and table -------------------------
main: $(VENV)/.ok
	signoff sim $(CONFIG) loop --corner tt | tee build/loop-tt.txt
	$(MAKE) plots

plots: $(VENV)/.ok
	$(PY) doc/plots/plot_loop.py $(LOOPRUN) doc/plots/lock_transient.png doc/loop_results.md

# Python with matplotlib for the plots (a virtual environment in build/).
$(VENV)/.ok:
	mkdir -p build
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib==3.10.8 numpy
	touch $@

# --- tests -----------------------------------------------------------------
test: rtl-test connectivity model-test noise-test loop-test signoff

# The loop filter against its equations (architecture, Loop), and the logic's
# start, standby and wake sequences.
rtl-test: build/tb_filter.vvp build/tb_logic.vvp build/tb_reset.vvp
	vvp -n build/tb_filter.vvp | tee build/tb_filter.log
	grep -q '^failures = 0$$' build/tb_filter.log
	vvp -n build/tb_logic.vvp | tee build/tb_logic.log
	grep -q '^failures = 0$$' build/tb_logic.log
	vvp -n build/tb_reset.vvp | tee build/tb_reset.log
	grep -q '^failures = 0$$' build/tb_reset.log
	verilator --lint-only -Wall --top-module leeway_logic_cosim $(RTL)

build/tb_filter.vvp: tests/rtl/tb_filter.sv rtl/leeway_filter.sv rtl/leeway_tdc_decode.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

build/tb_logic.vvp: tests/rtl/tb_logic.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

build/tb_reset.vvp: tests/rtl/tb_reset.sv $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# The loop benches' measurements (count, sign, step error, spur) on known answers.
loop-test:
	tclsh tests/loop/measure.tcl

# The noise budget's own tests (its integrator, loop transfer and inputs).
noise-test:
	python3 tests/noise/test_noise_budget.py
	tclsh tests/noise/test_noise_lib.tcl

# Design review R7: every net of leeway_pll on two or more pins.
connectivity:
	tclsh tests/connectivity.tcl

# The model's measurements (lock criterion, response, fit, samples) on known answers.
model-test:
	for t in tests/model/test_*.tcl; do tclsh $$t || exit 1; done

# The sign-off: every configuration in signoff/, the PLL's in the foreground
# and the others beside it. -j $(SIGNOFF_JOBS) runs 40 of the 47 bench runs
# at once, the rest as those end: with all 47 at once the TDC's runs, niced,
# ran past their time-out. The two whole-loop runs at tt (loop, and inlock's
# FINE step) run at normal priority and keep a core each, every other run is
# niced (benches/lib/sim.tcl). No figure depends on the order.
SIGNOFF_JOBS ?= 40
OTHERS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout
	mkdir -p build
	for c in $(OTHERS); do \
	    signoff run $$c -j $(SIGNOFF_JOBS) > build/signoff-$$(basename $$c .toml).txt 2>&1 & \
	done; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS) | tee build/signoff.txt; \
	wait
	for c in $(OTHERS); do echo "== signoff run $$c"; cat build/signoff-$$(basename $$c .toml).txt; done
	for f in build/signoff.txt $(foreach c,$(OTHERS),build/signoff-$(basename $(notdir $(c))).txt); do \
	    tail -n 1 $$f | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$f: not signed off"; exit 1; }; \
	done

# The DCO core's layout from its Magic script. Magic writes the poly
# resistors without EXTBlock, which the kit's decks need, so it is added after.
# LVS compares it with the schematic less its wire-load estimates, and the
# core's benches simulate Magic's extraction with parallel fingers folded.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
gds:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/leeway_dco_core.tcl < /dev/null > build/layout/magic.log 2>&1
	$$PYTHON_EXE layout/extblock.py build/layout/leeway_dco_core.gds
	{ echo "* spice/leeway_dco_core.spice less its Ccw_ wire-load estimates (written by make gds)"; \
	  grep -v '^Ccw_' spice/leeway_dco_core.spice; } > build/layout/leeway_dco_core.drawn.spice

layout: gds
	signoff extract layout/extract.toml leeway_dco_core
	python3 layout/merge_parallel.py build/extracted/leeway_dco_core.spice build/layout/leeway_dco_core.drawn.spice build/extracted/leeway_dco_core.merged.spice

# Block benches of the leaves (not sign-off rows): CORNER=tt|slow|fast.
CORNER ?= tt
blocks:
	CORNER=$(CORNER) tclsh benches/div.tcl
	CORNER=$(CORNER) tclsh benches/bias.tcl
	CORNER=$(CORNER) tclsh benches/outbuf.tcl

# The transistor DCO's fit at each corner for the logic bench's cases
# (tests/cases/logic/dco_CORNER.fit), the fit the model bench makes, and at
# ss, 1.14 V, -40 C for case cold_slow_cold.
logic-fits:
	for c in tt slow fast; do CORNER=$$c tclsh benches/dcofit.tcl || exit 1; done
	CORNER=slow VDD=1.14 TEMP_C=-40 tclsh benches/dcofit.tcl

# The DCO, TDC and bias benches once at each crossing of the specification's
# supply and temperature ranges with typical, slow and fast transistors and
# passives (build/crossings/BENCH-CORNER_VDD_TEMP.log, each ending in its exit
# status, kept when it fails). JOBS runs at once, one ngspice thread each.
JOBS ?= 8
CROSSINGS := $(foreach c,tt slow fast,$(foreach v,1.14 1.26,$(foreach t,-40 125,$(c)_$(v)_$(t))))
CROSSING_BENCHES ?= dco tdc bias
crossings:
	mkdir -p build/crossings
	$(MAKE) -k -j $(JOBS) $(foreach b,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(b)-%.log))

build/crossings/%.log:
	@stem=$*; IFS=_ read -r corner vdd temp <<< "$${stem#*-}"; \
	CORNER=$$corner VDD=$$vdd TEMP_C=$$temp tclsh benches/$${stem%%-*}.tcl > $@ 2>&1; rc=$$?; \
	echo "exit = $$rc" >> $@; echo "$* exit $$rc"

# The second review's case 2: the DCO's drift with temperature at fixed codes
# against FINE's reach (tt process; 27, 125 and -40 C).
drift:
	tclsh benches/drift.tcl

clean:
	rm -rf build
