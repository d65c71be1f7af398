# ============================================================================
# Makefile   Build, test and sign-off targets of surlock
# ============================================================================

SHELL        := /bin/bash
.SHELLFLAGS  := -e -o pipefail -c
export PDK   := ihp-sg13g2
PDK_ROOT     ?= /opt/pdk
XSCHEMRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV         := build/venv
PYTHON       := $(VENV)/bin/python3
# signoff starts the bench scripts as python3 from PATH: the project's
# environment comes first.
export PATH  := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG       := signoff/surlock.toml

CELLS        := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS     := $(CELLS:%=build/xschem/%.spice)
MODELS       := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))

# d_cosim's header and Verilator shim are installed with ngspice
NGSPICE_SHARE := $(abspath $(dir $(shell command -v ngspice))../share/ngspice)
COSIM_SOURCE  := $(NGSPICE_SHARE)/scripts/src
# The package is compiled ahead of the modules that import it.
RTL           := rtl/surlock_pkg.sv $(filter-out rtl/surlock_pkg.sv,$(wildcard rtl/*.sv))
COSIM         := build/cosim/surlock_ctrl_cosim.so build/cosim/bringup.so
CFLAGS        := -std=c11 -O2 -Wall -Wextra -Werror

.PHONY: all netlists models cosim layout test lock vco detector pfdnoise model jitter drift replica powerup chain plots charge-plot logic logic-rules flow crossings crossings-junction signoff clean
.DELETE_ON_ERROR:

all: netlists models cosim

# ----------------------------------------------------------------------------
# Leaf-cell netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt, and leaves a kit device out of the
# netlist with only an "IS MISSING" comment when the kit's symbols are not found.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/raw $<
	@if grep -q "IS MISSING" build/xschem/raw/$*.spice; then \
	  echo "$<: kit symbols not found"; grep "IS MISSING" build/xschem/raw/$*.spice; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' build/xschem/raw/$*.spice || { echo "$<: no subcircuit $* in the netlist"; exit 1; }
	@grep -qE '^[XxMmQq]' build/xschem/raw/$*.spice || { echo "$<: the netlist holds no device"; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

# ----------------------------------------------------------------------------
# Behavioural models
# ----------------------------------------------------------------------------

models: $(MODELS)

# OpenVAF compiles for the host CPU unless told otherwise, and the figures of
# its models then differ from machine to machine.
build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf --target_cpu generic $< -o $@

# ----------------------------------------------------------------------------
# Control logic and bring-up code for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names the library after the first .v file and quits with status 0 when
# Verilator fails, so the old library is removed first and looked for after.
build/cosim/surlock_ctrl_cosim.so: model/surlock_ctrl_cosim.v $(RTL)
	@test -n "$(filter %/surlock_ctrl.sv,$(RTL))" || { echo "rtl/surlock_ctrl.sv is missing"; exit 1; }
	@mkdir -p build/cosim
	rm -rf $@ build/cosim/surlock_ctrl_cosim_obj_dir
	cd build/cosim && ngspice vlnggen -- --top-module surlock_ctrl_cosim -Wno-fatal $(abspath $^) > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "$@ was not built"; exit 1; }

build/cosim/bringup.so: sw/bringup.c sw/cosim_master.c sw/bringup.h
	@mkdir -p build/cosim
	$(CC) $(CFLAGS) -fPIC -shared -I$(COSIM_SOURCE) -Isw sw/bringup.c sw/cosim_master.c -o $@

# ----------------------------------------------------------------------------
# Drawn interleaved PFD
# ----------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(error PYTHON_EXE, the Python with the klayout module, is not set)

layout: build/layout/ipfd.gds doc/plots/layout_ipfd.png

# Magic reports a Tcl error and still exits 0, so the GDS is removed first and
# looked for after.
build/layout/ipfd.gds: layout/ipfd.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/ipfd.tcl) ipfd.gds < /dev/null > magic.log 2>&1
	@test -f $@ || { grep -iE "error|ipfd.tcl" build/layout/magic.log; echo "$@ was not written"; exit 1; }
	@grep "ipfd.tcl:" build/layout/magic.log

doc/plots/layout_ipfd.png: build/layout/ipfd.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------

# The environment sees the machine's packages, so pip fetches only what is missing.
$(VENV)/ok: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

test: $(VENV)/ok netlists models cosim
	$(PYTHON) -m pytest -q

lock: $(VENV)/ok netlists models layout
	signoff sim $(CONFIG) loop --corner tt

vco: $(VENV)/ok netlists
	signoff sim $(CONFIG) vco --corner tt

detector: $(VENV)/ok netlists layout
	signoff sim $(CONFIG) detector --corner tt --samples 0

model: $(VENV)/ok netlists models cosim layout
	signoff sim $(CONFIG) model --corner tt

pfdnoise: $(VENV)/ok netlists layout
	signoff sim $(CONFIG) pfdnoise --corner ss

jitter: $(VENV)/ok netlists models layout
	signoff sim $(CONFIG) jitter --corner tt

drift: $(VENV)/ok netlists
	signoff sim $(CONFIG) drift --corner tt

replica: $(VENV)/ok netlists
	signoff sim $(CONFIG) replica --corner tt

powerup: $(VENV)/ok netlists
	signoff sim $(CONFIG) powerup --corner tt

chain: $(VENV)/ok netlists
	signoff sim $(CONFIG) chain --corner tt

# From the last make vco, make detector, make lock and make jitter.
SIM := build/signoff/surlock.sim
plots: $(VENV)/ok
	$(PYTHON) benches/plots.py tuning $(SIM).vco/spec/vco/tt/run.log doc/plots/tuning_tt.png \
	  --caption "Ring tuning, bench vco at tt (schematic), 16 bands"
	$(PYTHON) benches/plots.py lock $(SIM).loop/spec/loop/tt doc/plots/lock_tt.png \
	  --caption "Bench loop at tt, 200 ps step (schematic with extracted PFD, and model)"
	$(PYTHON) benches/plots.py deadzone $(SIM).detector/spec/detector/tt/command.log doc/plots/deadzone_tt.png \
	  --caption "Net pump charge against phase error, bench detector at tt (schematic, extracted PFD)"
	$(PYTHON) benches/plots.py phase_noise $(SIM).jitter/spec/jitter/tt/phase_noise.txt doc/plots/phase_noise_tt.png \
	  --caption "Phase noise by source at 2.8 GHz, bench jitter at tt (estimate from ISF and .noise, schematic, extracted PFD)"

# From signoff sim ... detector --corner C --samples 0 --out build/sim-detector-C
# at tt, ss and ff, made at the commit RUN.
RUN          ?= $(shell git rev-parse --short HEAD)
DETECTOR_LOG  = $(1)=build/sim-detector-$(1)/spec/detector/$(1)/command.log
charge-plot: $(VENV)/ok
	$(PYTHON) benches/plots.py charge $(call DETECTOR_LOG,tt),$(call DETECTOR_LOG,ss),$(call DETECTOR_LOG,ff) doc/plots/charge_corners.png \
	  --caption "Bench detector at tt, ss and ff, $(RUN) (schematic, extracted PFD)"

# ----------------------------------------------------------------------------
# Control logic
# ----------------------------------------------------------------------------

LOGIC        := build/logic

# Icarus reports warnings and still exits 0, so any text on its output fails
# the build. Verilator stops on a warning by itself.
logic:
	@mkdir -p $(LOGIC)
	@verilator --lint-only -Wall --quiet --top-module surlock_ctrl $(RTL)
	@iverilog -g2012 -Wall -Itb -o $(LOGIC)/bench.vvp $(RTL) tb/loop_model.sv tb/surlock_ctrl_tb.sv \
	  2>&1 | tee $(LOGIC)/bench.log
	@iverilog -g2012 -Wall -Itb -o $(LOGIC)/reset.vvp $(RTL) tb/reset_test.sv 2>&1 | tee $(LOGIC)/reset.log
	@if [ -s $(LOGIC)/bench.log ] || [ -s $(LOGIC)/reset.log ]; then \
	  echo "Icarus warnings in the logic or its benches"; exit 1; fi
	@vvp -n $(LOGIC)/bench.vvp
	@vvp -n $(LOGIC)/reset.vvp

# Each planted logic fault is applied to a copy of rtl/ and tb/, which runs
# make logic as the fault's sign-off run does. The target fails when a copy
# does not run or passes every check.
LOGIC_FAULTS := lock_bound_wide settings_not_held settings_flip_unechoed settings_word_live \
                settings_disable_merged settings_flag_kept ref_lost_hold_on_write lost_as_toggle \
                lost_under_mask cal_again_dropped slip_not_cleared loss_sum_removed

logic-rules:
	@rm -rf $(LOGIC)/rules; missed=0; \
	for fault in $(LOGIC_FAULTS); do \
	  copy=$(LOGIC)/rules/$$fault; mkdir -p $$copy; cp -r rtl tb $$copy; \
	  patch -s -p1 -d $$copy < tests/faults/$$fault.patch; \
	  if ! $(MAKE) -s --no-print-directory -C $$copy -f $(CURDIR)/Makefile logic > $$copy/logic.log 2>&1; then \
	    echo "$$fault: make logic did not run (log in $$copy/logic.log)"; missed=1; continue; fi; \
	  failures=$$(sed -n 's/^failures = //p' $$copy/logic.log); \
	  failed=$$(awk '$$1 == "case" && $$3 == "FAIL" { printf " %s", $$2 }' $$copy/logic.log); \
	  echo "$$fault: $${failures:-no} failed checks, in$${failed:- no case}"; \
	  [ "$${failures:-0}" -gt 0 ] || missed=1; \
	done; exit $$missed

# ----------------------------------------------------------------------------
# OpenROAD flow of the control logic
# ----------------------------------------------------------------------------

# The flow starts afresh in build/flow on every run and prints the figures of
# bench flow last.
flow:
	python3 flow/logic_flow.py

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS         := benches/crossings.toml
CROSSINGS_RUNS    := build/crossings
CROSSINGS_JOBS    ?= 2
CROSSING_BENCHES  ?= $(shell python3 benches/crossings.py benches)
CROSSING_CORNERS  ?= $(shell python3 benches/crossings.py corners)

# Each run has its own out folder, with its log, CPU time and commit beside
# it. A run that fails does not stop the others, and the table is written
# before the target fails.
crossings: $(VENV)/ok netlists models layout
	$(PYTHON) benches/crossings.py check --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"
	@mkdir -p $(CROSSINGS_RUNS)
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$corner-$$bench; done; done | \
	  xargs -P $(CROSSINGS_JOBS) -I RUN bash -c 'corner=$${1%%-*}; bench=$${1#*-}; run=$(CROSSINGS_RUNS)/$$1; \
	    rm -rf $$run $$run.log $$run.time; \
	    { git rev-parse HEAD; git status --porcelain -- xschem spice benches signoff; } > $$run.commit; \
	    /usr/bin/time -f "%U %S %x" -o $$run.time signoff sim $(CROSSINGS) $$bench --corner $$corner \
	      --out $$run -j 1 > $$run.log 2>&1; echo "$$1: $$(tail -1 $$run.log)"' _ RUN
	$(PYTHON) benches/crossings.py table --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)" \
	  --output doc/crossings.rst

# Self-heating is off in the ring's npn13G2, so bench vco is run once more at
# ss and the junction temperature that bench selfheat gives (the corner's
# temperature and the printed rise, rounded up to half a degree). The target
# stops when the rise is missing.
crossings-junction: $(VENV)/ok netlists
	@mkdir -p $(CROSSINGS_RUNS)
	/usr/bin/time -f "%U %S %x" -o $(CROSSINGS_RUNS)/ss-selfheat.time signoff sim $(CROSSINGS) selfheat \
	  --corner ss --out $(CROSSINGS_RUNS)/ss-selfheat -j 1 2>&1 | tee $(CROSSINGS_RUNS)/ss-selfheat.log
	junction=$$($(PYTHON) benches/junction.py $(CROSSINGS_RUNS)/ss-selfheat --config $(CROSSINGS) --corner ss) && \
	  echo "junction temperature: $$junction C" && \
	  /usr/bin/time -f "%U %S %x" -o $(CROSSINGS_RUNS)/ss_junction-vco.time signoff sim $(CROSSINGS) vco \
	  --corner ss --at temp=$$junction --out $(CROSSINGS_RUNS)/ss_junction-vco -j 1 2>&1 \
	  | tee $(CROSSINGS_RUNS)/ss_junction-vco.log

signoff: $(VENV)/ok netlists models cosim layout
	signoff run $(CONFIG)
	signoff run signoff/ipfd.toml

clean:
	rm -rf build
