# ==============================================================================
# Makefile  build, test and sign-off targets of retap
# ==============================================================================
SHELL   := /bin/bash
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test pytest signoff layout extracted plot demo stretch crossings clean

all: test

# ------------------------------------------------------------------ set-up
# The EDA tools come with the machine image; only the Python packages are installed here.
setup:
	@for tool in ngspice iverilog vvp signoff yosys; do \
	    command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; \
	done
	@$(KLAYOUT_PYTHON) -c "import klayout.db" || { echo "setup: $(KLAYOUT_PYTHON) has no klayout module" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------ layout
# The stage array is drawn from its script; its GDS is never committed.
layout: build/gds/stage_array.gds

build/gds/stage_array.gds: layout/stage_array.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/stage_array.py $@

plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/stage_array.gds doc/stage_array.png

# Magic's netlist of the array with parallel fingers and capacitors merged, which
# the array's sign-off takes in place of Magic's own
extracted: build/extracted/stage_array_reduced.spice

build/extracted/stage_array_reduced.spice: build/gds/stage_array.gds layout/reduce.py
	$(SIGNOFF) extract layout/magic_extract.toml stage_array
	$(PYTHON) layout/reduce.py build/extracted/stage_array.spice $@

# ------------------------------------------------------------------ tests
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout extracted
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
# The 4.65 GHz stretch channel alone at every corner, outside CI; STRETCH_CHANNELS can name the
# other channels too, so that one run gives all three. signoff sim reports the other channels' rows as not measured, so each corner's log in
# build/stretch/ is read for the channel's own figures and rows; a corner without them is
# recorded as failed and the target goes on, then fails at the end.
STRETCH_CORNERS := tt ss_cold ff_hot ss_hot_low ff_cold_high
STRETCH_CHANNELS := 4p65
stretch:
	@mkdir -p build/stretch; status=0; \
	for corner in $(STRETCH_CORNERS); do \
	    RETAP_CHANNELS="$(STRETCH_CHANNELS)" $(SIGNOFF) sim signoff/retap.toml cal --corner $$corner \
	        > build/stretch/$$corner.log 2>&1; \
	    grep -E '^cal |^row ' build/stretch/$$corner.log | grep -v 'not measured'; \
	    grep -q 'fc_4p65_err_ppm=' build/stretch/$$corner.log \
	        || { echo "stretch: no 4.65 GHz figures at $$corner" >&2; status=1; }; \
	done; exit $$status

# Each block's short bench once at the three crossings beyond the locked corners: fast and hot
# at 1.62 V, slow and hot with high R and C, fast and cold with low R and C. Each crossing is a
# locked corner with its supply or temperature moved. Logs go to build/crossings/.
CROSSING_BENCHES := stage bias ctrl prescaler pulse bpsk bpsk_still
CROSSINGS := fast_hot_low:ff_hot:vdd=1.62 slow_hot_high_rc:ss_cold:temp=85 fast_cold_low_rc:ff_hot:temp=-20
crossings:
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    for crossing in $(CROSSINGS); do \
	        IFS=: read name corner setting <<< "$$crossing"; \
	        extra=""; \
	        if [ "$$setting" = vdd=1.62 ] && grep -q '{vdrv}' benches/$$bench.sp; then extra="--at vdrv=1.62"; fi; \
	        $(SIGNOFF) sim signoff/retap.toml $$bench --corner $$corner --at $$setting $$extra \
	            > build/crossings/$${bench}_$$name.log 2>&1 || status=1; \
	        grep -E '^row ' build/crossings/$${bench}_$$name.log | sed "s/^/$$name: /"; \
	    done; \
	done; exit $$status

clean:
	rm -rf build
