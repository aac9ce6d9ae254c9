# ---------------------------------------------------------------------------
#  Makefile                thin targets over the zevar command
# ---------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
ZEVAR  := $(PYTHON) -m zevar.cli

.PHONY: setup test run netlists devices devices-check cells propagate liberty proof \
        proof-compare verdicts-check stale-check determinism ci-build publish pending library use clean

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

devices-check:
	$(ZEVAR) devices-check

cells:
	$(ZEVAR) cells

propagate:
	$(ZEVAR) propagate

liberty:
	$(ZEVAR) liberty

proof:
	$(ZEVAR) proof

proof-compare:
	$(ZEVAR) proof-compare

# committed verdicts against the files they were proved from
verdicts-check:
	$(ZEVAR) verdicts-check

# committed Liberty and models against the inputs they record
stale-check:
	$(ZEVAR) stale-check

# the sample built again on one worker, byte for byte as on all cores
ONE := build/one-worker
determinism:
	rm -rf $(ONE)
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) devices --models $(ONE)/models --reports $(ONE)/reports
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) cells --models $(ONE)/models --cells $(ONE)/cells
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) propagate --models $(ONE)/models --cells $(ONE)/cells
	ZEVAR_WORKERS=1 ZEVAR_BUILD=$(ONE) $(ZEVAR) liberty --cells $(ONE)/cells \
	    --candidate $(ONE)/candidate --liberty $(ONE)/liberty
	for f in build/models/*.toml; do cmp $$f $(ONE)/models/$$(basename $$f) || exit 1; done
	for f in build/cells/*/*.json; do cmp $$f $(ONE)/cells/$${f#build/cells/} || exit 1; done
	for f in build/candidate/*/*.lib; do cmp $$f $(ONE)/candidate/$${f#build/candidate/} || exit 1; done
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
