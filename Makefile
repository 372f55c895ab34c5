# andeye: PAM4 receive slice. `make lane` runs the lane at the typical corner; `make test` is CI.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/andeye.toml

.PHONY: all channel lane lane-quiet lane-behav plots test pytest signoff pending clean

all: channel

# The route's ladders are generated from channel/route.toml and committed; rebuilding must
# reproduce the committed files exactly.
channel:
	$(PYTHON) channel/gen_ladder.py --check

# The lane at the typical corner: every block as transistors, PRBS7 through pads and channel.
lane: channel
	signoff sim $(CONFIG) lane --corner tt

# The same run with both neighbours held still (design-review R5, for the datasheet).
lane-quiet: channel
	ANDEYE_LANE_OPTS=--quiet-aggressors signoff sim $(CONFIG) lane --corner tt

# The lane on the behavioural stand-ins of benches/behav/ (deck, decode and compare only).
lane-behav: channel
	$(PYTHON) benches/lane.py --behavioural --out build/lane-behav

# Small PNG plots for docs/ (each names the run that made it).
plots: channel
	$(PYTHON) channel/plot_loss.py
	ANDEYE_LANE_OPTS="--plot $(CURDIR)/docs/lane_eye_tt.png" signoff sim $(CONFIG) lane --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# CI: build, own tests, the whole sign-off, the pending list; fails unless PASS or OPEN.
test: channel pytest
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; test $${PIPESTATUS[0]} -le 1
	@$(MAKE) --no-print-directory pending
	@verdict=$$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1); echo "verdict: $$verdict"; \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) exit 1;; esac

clean:
	rm -rf build
