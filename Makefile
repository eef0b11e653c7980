# Comtaf: build, tests and sign-off

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/comtaf.toml

include mk/logic.mk
include mk/tables.mk
include mk/review.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/records.mk

.PHONY: all taps unit test convert signoff clean

all: cosim

# Tap fractions fitted to the core's DC run at tt (rewrites circuits/comtaf_core.spice)
taps:
	$(PYTHON) benches/fit_taps.py

unit: cosim
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, the locked one first. Each is run even when one before it fails, so a red
# run still shows every result, and the target fails at the end. Seven runs at a time leave a core for the
# rest of the machine.
SIGNOFF_CONFIGS := $(SIGNOFF_CONFIG) signoff/core.toml signoff/crossings.toml
SIGNOFF_JOBS ?= 7

signoff: cosim extracted
	@failed=""; for config in $(SIGNOFF_CONFIGS); do \
		signoff run -j $(SIGNOFF_JOBS) $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff: failed:$$failed"; exit 1; fi

test: unit logic-check model-example-verilator antenna signoff

# A 55.3 MHz sine at tt, with its codes
convert: extracted
	signoff sim $(SIGNOFF_CONFIG) sine --corner tt --out build/signoff/convert
	grep '^# sample' build/signoff/convert/spec/sine/tt/command.log

clean:
	rm -rf build
