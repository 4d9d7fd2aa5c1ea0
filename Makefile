# ============================================================================
# Makefile    Ponsig set-up, main run and tests
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN    := signoff/ponsig.toml

.PHONY: setup run test pytest layout extract pictures plots flow signoff sim sinc3 sweep \
        tolerance mismatch crossings overstress lock chop_rate clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
setup:
	@command -v ngspice >/dev/null || { echo "setup: ngspice is not installed" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is not installed" >&2; exit 1; }
	@command -v magic   >/dev/null || { echo "setup: magic is not installed" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "setup: iverilog is not installed" >&2; exit 1; }
	@command -v openroad >/dev/null || { echo "setup: openroad is not installed" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# ----------------------------------------------------------------------------
# Layout: GDS of each drawn cell, from its Magic script
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := ota cmfb caparray1

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) </dev/null >$*.log 2>&1 \
	    || { tail -20 $*.log >&2; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written" >&2; exit 1; }

# Magic's extraction of the OTA, with its parallel units merged back into
# m= instances so that the whole-modulator transients keep their CPU budget
extract: layout
	signoff extract signoff/ota.toml ota
	$(PYTHON) scripts/merge_parallel.py build/extracted/ota.spice \
	    -o build/extracted/ota_merged.spice

# Committed pictures of the drawn cells, made by scripts/layout_png.py
pictures: layout
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py $(DRAWN:%=build/layout/%.gds) \
	    --out doc/images

# Datasheet plots from fresh runs, made by scripts/plot_datasheet.py
plots: setup extract
	signoff sim $(MAIN) ota_ac --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
	    --out build/plots/ota
	signoff sim $(MAIN) psrr --corner tt --samples 0 --out build/plots/psrr
	$(PYTHON) scripts/plot_datasheet.py --loop build/plots/ota/spec/ota_ac \
	    --psrr build/plots/psrr/spec/psrr/tt/psrr_tran.txt --out doc/images

# ----------------------------------------------------------------------------
# Sinc3 through the stock OpenROAD flow on sky130hd, into build/flow
# ----------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py build/flow

# ----------------------------------------------------------------------------
# Main run: whole modulator at tt, -4 dBFS tone
# ----------------------------------------------------------------------------
run: setup extract
	signoff sim $(MAIN) mod_tone --corner tt

# ----------------------------------------------------------------------------
# Tests: script tests, then every sign-off configuration whole
# ----------------------------------------------------------------------------
test: setup extract
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

sim: extract
	signoff sim $(MAIN) $(BENCH) --corner $(or $(CORNER),tt)

# Sinc3 testbench in Icarus, as the sinc3_sim bench runs it
sinc3:
	SIGNOFF_DIR=build/sinc3 sh tb/sinc3_sim.sh

# ----------------------------------------------------------------------------
# Studies outside CI, recorded in doc/design_notes.rst
# ----------------------------------------------------------------------------
JOBS      ?= 3
CROSSINGS := ff_low_hot,ss_low_hot_high,ss_low_cold_low,ff_high_cold_high
SHORTEST  := ota_ac cmfb_loop clkgen_tran comparator_tran bootswitch_tran \
             junction supply startup

tolerance: extract
	signoff sim $(MAIN) tolerance --corner tt --at rtol=1e-3,1e-4,1e-5 \
	    -j $(JOBS) --out build/tolerance

mismatch: extract
	signoff sim $(MAIN) ota_ac psrr --corner tt --samples 30 -j $(JOBS) \
	    --out build/mismatch

crossings: extract
	signoff sim studies/crossings.toml $(SHORTEST) --corner $(CROSSINGS) \
	    --samples 0 -j $(JOBS) --out build/crossings

# Model SNDR against level at the worst corner of the sign-off run, with
# that corner's block parameters and worst mismatch offsets
WORST ?= ff_hot

sweep: extract
	signoff sim $(MAIN) model --corner $(WORST) --out build/sweep
	$(PYTHON) scripts/model_sweep.py build/sweep/spec/model/$(WORST)/tone.params \
	    --corner $(WORST) --out doc/images

# Bootstrapped switch at 1.1 V, full-scale (over=0) and over-range (over=1)
# pins, at ff_hot and at the hottest-gate crossing
overstress: extract
	signoff sim studies/crossings.toml overstress \
	    --corner ff_hot,ff_high_cold_high --at over=0,1 -j 2 \
	    --out build/overstress

# Chained integrators with forced alternating bits, the worst lock of chop
# and bits, at the three corners with three mismatch samples
lock: extract
	signoff sim $(MAIN) psrr_lock --corner tt,ss_cold,ff_hot --samples 3 \
	    -j $(JOBS) --out build/lock

# Model SNDR and swing at fs/2 and fs/8 chopping, with each corner's block
# parameters and worst mismatch offsets
CHOP_CORNERS ?= tt,ss_cold,ff_hot

chop_rate: extract
	signoff sim $(MAIN) model --corner $(CHOP_CORNERS) -j $(JOBS) \
	    --out build/chop_rate
	$(PYTHON) scripts/model_chop_rate.py build/chop_rate/spec/model/*/tone.params \
	    --work build/chop_rate/model

clean:
	rm -rf build
