# ---------------------------------------------------------------------------
#  Makefile                thin targets over the zevar command
# ---------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
ZEVAR  := $(PYTHON) -m zevar.cli

.PHONY: setup test run netlists devices devices-check cells propagate liberty proof \
        proof-compare verdicts-check stale-check determinism ci-build publish pending library use \
        histograms sigma-cost clean

# environment
setup:
	python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --upgrade pip
	.venv/bin/python -m pip install --quiet -c requirements.lock -e ".[test]"

test:
	$(PYTHON) -m pytest -q

# main job on its default: dfxtp_1 at tt_025C_1v80
run:
	$(ZEVAR) run

# stages
netlists:
	$(ZEVAR) netlists

devices:
	$(ZEVAR) devices

# Full device check: every device of the full build, fitted into a folder of
# its own so that CI's models and fit report stay as they are, then playback
# at every held-out geometry into reports/device_checks_full.md.
FULL := build/full
devices-check:
	$(ZEVAR) devices --full --models $(FULL)/models --reports $(FULL)/reports
	$(ZEVAR) devices-check --full --models $(FULL)/models

cells:
	$(ZEVAR) cells

propagate:
	$(ZEVAR) propagate

liberty:
	$(ZEVAR) liberty

# every proof point, point B included; CI runs point A alone
proof:
	$(ZEVAR) proof --full

proof-compare:
	$(ZEVAR) proof-compare

# committed verdicts against the files they were proved from
verdicts-check:
	$(ZEVAR) verdicts-check

# committed Liberty and models against the inputs they record
stale-check:
	$(ZEVAR) stale-check

# error histograms from the committed verdicts and signoff's reference table
histograms:
	$(ZEVAR) histograms

# one sigma entry by the propagation and by the 200-sample Monte Carlo
sigma-cost:
	$(ZEVAR) sigma-cost

# the sample built again on one worker, byte for byte as on all cores
ONE := build/one-worker
determinism:
	rm -rf $(ONE)
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) devices --models $(ONE)/models --reports $(ONE)/reports
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) cells --models $(ONE)/models --cells $(ONE)/cells
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) propagate --models $(ONE)/models --cells $(ONE)/cells
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) liberty --cells $(ONE)/cells \
	    --candidate $(ONE)/candidate --liberty $(ONE)/liberty
	for f in $(ONE)/models/*.toml $(ONE)/cells/*/*.json $(ONE)/candidate/*/*.lib; do \
	    test -f "$$f" || exit 1; cmp "$$f" "build/$${f#$(ONE)/}" || exit 1; done
	@echo "determinism: one worker wrote the same models, records and candidate Liberty"

# the sample that CI rebuilds and signoff compares
ci-build: run

# full device build, every held-out geometry and pfet_01v8
library:
	$(ZEVAR) run --full

publish:
	$(ZEVAR) publish

pending:
	$(ZEVAR) pending

# Yosys mapping and OpenSTA timing of the register design
use:
	$(PYTHON) -m zevar.use

clean:
	rm -rf build
