# andeye: PAM4 receive slice. `make lane` runs the lane at the typical corner; `make test` is CI.
SHELL := /bin/bash
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/andeye.toml

# Finished block runs, kept by the key of their deck, header and cells (model/blocks.py): the
# model, lane and dline benches of a corner and the planted faults' copies share one store.
export ANDEYE_BLOCK_STORE := $(CURDIR)/build/blocks

.PHONY: all channel generated setup lane lane-quiet lane-behav blocks crossed plots test pytest signoff pending clean logic logic-gates flow layout

all: channel

# The route's ladders are generated from channel/route.toml and committed; rebuilding must
# reproduce the committed files exactly.
channel:
	$(PYTHON) channel/gen_ladder.py --check

# The vernier's and the rotator's netlists are generated (tools/gen_dline.py,
# tools/gen_rotator.py) and committed: each must be its generator's output, and each decoder
# must decode every code right and move one load or one unit a step at switch level.
generated: channel
	$(PYTHON) tools/gen_dline.py | cmp - ip/dline.sp
	$(PYTHON) tools/check_dline_decoder.py ip/dline.sp
	$(PYTHON) tools/gen_rotator.py | cmp - ip/rotator.sp
	$(PYTHON) tools/check_rotator_decoder.py ip/rotator.sp

# The Python packages that the scripts import (requirements.txt), for a fresh machine.
setup:
	@echo "setup: installing the Python packages of requirements.txt"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@echo "setup: done"

# The lane at the typical corner: every block as transistors, PRBS7 through pads and channel.
lane: setup channel layout
	@echo "lane: block runs, model, training and the transistor lane at tt (about 25 minutes)"
	signoff sim $(CONFIG) lane --corner tt

# The same run with both neighbours held still (design-review R5, for the datasheet).
lane-quiet: setup channel layout
	ANDEYE_LANE_OPTS=--quiet-aggressors signoff sim $(CONFIG) lane --corner tt

# The lane on the behavioural stand-ins of benches/behav/ (deck, decode and compare only).
lane-behav: channel
	$(PYTHON) benches/lane.py --behavioural --out build/lane-behav

# The block benches that carry no locked row (they answer design-review findings R1, R5, R10,
# R23, R24, R34, the slicer's timing and the clock path's budgets), at every corner; their
# figures are recorded in doc/design_review.rst and doc/datasheet.md.
BLOCK_BENCHES := ctle slicer demux dline_step clkrx rotator limiter vernier
blocks:
	for b in $(BLOCK_BENCHES); do for c in tt ss ff; do \
	  signoff sim $(CONFIG) $$b --corner $$c --out build/blocks/$$b-$$c || exit 1; done; done

# Each block's shortest bench at the crossed corners of benches/crossed.toml (slow and cold,
# fast and hot at low supply, passives against transistors, skewed NMOS and PMOS), outside CI;
# the results are recorded in doc/datasheet.md. The clock path runs whole in dline, which takes
# about two thirds of dline_step's CPU time there; demux carries clkgen. Two ngspice at a time,
# as the machine is shared.
CROSSED_CORNERS := ss_cold,ff_hot_low,ss_fast_rc,ff_slow_rc,sf_hot_low,fs_hot_low
CROSSED_BENCHES := pad ctle thdac slicer clkrx rotator limiter vernier dline demux
crossed: layout
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j 2 --out build/crossed

# Small PNG plots for doc/ (each names the run that made it).
plots: channel
	$(PYTHON) channel/plot_loss.py
	test -f build/signoff/andeye.sim.lane/spec/lane/tt/lane.raw || $(MAKE) lane
	$(PYTHON) benches/lane.py --from-raw build/signoff/andeye.sim.lane/spec/lane/tt --plot doc/lane_eye_tt.png
	test -f build/model/spec/model/ff/params.json || signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 --out build/model
	$(PYTHON) -m model.plot --runs build/model/spec/model --pulses doc/channel_pulses.png --bathtub doc/bathtub.png
	test -f build/logic/trace_tt.npz || SIGNOFF_DIR=build/logic $(PYTHON) benches/logic.py --cases tt --trace build/logic/trace_tt.npz
	$(PYTHON) benches/plot_training.py build/logic/trace_tt.npz --out doc/training_trace.png

# The training logic synthesised by yosys; a latch, an unsynthesisable construct or a yosys error
# fails it, and the cell count is printed.
LOGIC_LATCHES := t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH_* t:\$$_DLATCHSR_* t:\$$_SR_*
logic:
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log -p "read_slang logic/*.sv --top andeye_logic; \
	  hierarchy -check -top andeye_logic; proc; select -assert-none $(LOGIC_LATCHES); \
	  synth -top andeye_logic; select -assert-none $(LOGIC_LATCHES); check -assert; \
	  tee -o build/logic/stat.txt stat"
	@grep -E '^ +[0-9]+ +cells$$' build/logic/stat.txt | tail -n 1 | awk '{print "logic: " $$1 " cells"}'

# The logic mapped onto the kit's cells: every delay pin from a flip-flop, and one pin toggle
# for each phase and vernier step in manual mode (Icarus, the kit's cell models).
logic-gates:
	$(PYTHON) benches/logic_gates.py

# The logic through the kit's stock OpenROAD flow into build/flow (two threads).
flow:
	bash flow/run.sh build/flow

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# The slicer's layout: the klayout.db script writes build/layout/slicer.gds and the layout's PNG.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/slicer.py

# CI: build, the slicer's layout, both sign-offs (the lane and the slicer alone), synthesis of
# the logic, the gate-level check and own tests, the pending list; fails unless the checks pass
# and each sign-off ends PASS or OPEN. The three checks run beside the first sign-off, whose
# critical path is the transistor lanes, and print their output after it.
# The checks' make is named through RUN_CHECKS, so that `make -n test` prints the sign-off
# rather than running it (make runs a recipe line that names $$(MAKE) even under -n).
SLICER_CONFIG := signoff/slicer.toml
CHECKS := logic logic-gates pytest
RUN_CHECKS = $(MAKE) --no-print-directory $(CHECKS)
test: generated layout
	rm -rf build/blocks build/checks.log build/checks.status
	mkdir -p build
	@echo "test: $(CHECKS) beside the sign-off (their output follows it)"
	@( $(RUN_CHECKS) > build/checks.log 2>&1; echo $$? > build/checks.status ) & \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; status=$${PIPESTATUS[0]}; \
	wait; echo "---- $(CHECKS) ----"; cat build/checks.log; \
	checks=$$(cat build/checks.status 2>/dev/null || echo missing); \
	echo "test: $(CHECKS) exit status $$checks"; \
	test "$$checks" = 0 && test $$status -eq 0
	signoff run $(SLICER_CONFIG) 2>&1 | tee build/signoff-slicer.log; test $${PIPESTATUS[0]} -eq 0
	@$(MAKE) --no-print-directory pending
	@for log in build/signoff.log build/signoff-slicer.log; do \
	  verdict=$$(grep -E '^SIGNOFF ' $$log | tail -n 1); echo "verdict ($$log): $$verdict"; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1;; esac; done

clean:
	rm -rf build
