# ==============================================================================
# Makefile  build, test and sign-off targets of retap
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test pytest signoff demo stretch clean

all: test

# ------------------------------------------------------------------ set-up
# The EDA tools come with the machine image; only the Python packages are installed here.
setup:
	@for tool in ngspice iverilog vvp signoff yosys; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------ tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@echo "signoff/pending:"; grep -v '^\s*\(#\|$$\)' signoff/pending || true
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------ main job
# Calibrates on the model and fires the two pulses on transistors at the typical corner.
demo:
	$(SIGNOFF) sim signoff/retap.toml cal --corner tt

# ------------------------------------------------------------------ longer sweeps
# The calibration bench with the 4.65 GHz stretch channel at every corner, outside CI.
CORNERS := tt ss_cold ff_hot ss_hot_low ff_cold_high
stretch:
	@for corner in $(CORNERS); do \
	    RETAP_ALL_CHANNELS=1 $(SIGNOFF) sim signoff/retap.toml cal --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
