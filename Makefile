# ==========================================================================
# Makefile                 sevclk build, main job and tests
# ==========================================================================
SHELL       := /bin/bash
export TMPDIR ?= /tmp

KIT_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCL_TESTS   := $(wildcard tests/test_*.tcl)

.PHONY: all sim test signoff tcltests clean mismatch crossings

# --------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------
all: build/sevclk_wake.spice build/gds/sevclk_core.gds

build/sevclk_wake.v: rtl/sevclk_wake.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build
	yosys -q -l build/synth.log -c rtl/synth.tcl

build/sevclk_wake.spice: build/sevclk_wake.v scripts/spice_by_pin.tcl
	tclsh scripts/spice_by_pin.tcl -ports "EN RDY CLKR CLK ENA" build/sevclk_wake.v $(KIT_CELLS) $@

# --------------------------------------------------------------------------
# Drawn core
# --------------------------------------------------------------------------
MAGIC       := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/gds/sevclk_core.gds: layout/sevclk_core.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds
	$(MAGIC) layout/sevclk_core.tcl < /dev/null > build/gds/sevclk_core.log 2>&1 \
	    || { tail -n 20 build/gds/sevclk_core.log; exit 1; }
	@grep -q '^sevclk_core: .* wrote $@' build/gds/sevclk_core.log \
	    || { tail -n 20 build/gds/sevclk_core.log; exit 1; }

# picture of the drawn core for the documents, not part of all
.PHONY: plot
plot: doc/sevclk_core_layout.png

doc/sevclk_core_layout.png: build/gds/sevclk_core.gds layout/plot_core.py
	klayout -zz -r layout/plot_core.py -rd gds=$< -rd png=$@

# --------------------------------------------------------------------------
# Main job: the whole circuit at typical
# --------------------------------------------------------------------------
sim: all
	signoff sim signoff/sevclk.toml osc --corner tt --samples 0 | tee build/sim.log
	@head -n 1 build/sim.log | grep -Eo '(f_khz|idd_ua)=[^,]+' | tr '=' ' ' \
	    | awk '{printf "%-8s %s\n", $$1, $$2}'

# --------------------------------------------------------------------------
# Tests: sign-off of every configuration, then the project's own tests
# --------------------------------------------------------------------------
test: all
	@mkdir -p build/test
	@rm -f build/test/results
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    start=$$(date +%s); \
	    if signoff run $$config > build/test/$$name.signoff.log 2>&1; then result=passed; \
	    else result=failed; fi; \
	    tail -n 1 build/test/$$name.signoff.log; \
	    echo "signoff $$name: $$result in $$(( $$(date +%s) - start )) s"; \
	    echo "$$result signoff-$$name" >> build/test/results; \
	done
	@if ngspice -b benches/wake_gate_dev.sp > build/test/wake_gate_dev.log 2>&1 \
	    && grep -q '^failures = 0$$' build/test/wake_gate_dev.log; then result=passed; else result=failed; fi; \
	 echo "wake gate on kit cells: $$result"; \
	 echo "$$result wake_gate_dev" >> build/test/results
	@for script in $(TCL_TESTS); do \
	    name=$$(basename $$script .tcl); \
	    tclsh $$script > build/test/$$name.log 2>&1; code=$$?; \
	    summary=$$(grep -E 'Total[[:space:]]+[0-9]+' build/test/$$name.log | tail -n 1); \
	    echo "$$summary"; \
	    passed=$$(echo "$$summary" | awk '{for (i = 1; i < NF; i++) if ($$i == "Passed") print $$(i+1)}'); \
	    failed=$$(echo "$$summary" | awk '{for (i = 1; i < NF; i++) if ($$i == "Failed") print $$(i+1)}'); \
	    if [ -z "$$passed" ] || [ -z "$$failed" ]; then passed=0; failed=1; fi; \
	    if [ $$code -ne 0 ] && [ $$failed -eq 0 ]; then failed=1; fi; \
	    for i in $$(seq 1 $$passed); do echo "passed $$name" >> build/test/results; done; \
	    for i in $$(seq 1 $$failed); do echo "failed $$name" >> build/test/results; done; \
	done
	@passed=$$(grep -c '^passed' build/test/results || true); \
	 failed=$$(grep -c '^failed' build/test/results || true); \
	 echo "$$passed passed, $$failed failed"; \
	 test $$failed -eq 0

# --------------------------------------------------------------------------
# Long runs outside CI
# --------------------------------------------------------------------------
# Untrimmed spread of the oscillator at typical. The sign-off row takes 30
# samples; this run takes SAMPLES. Rows that fail do not stop the spread.
SAMPLES     ?= 200
JOBS        ?= 3

mismatch: all
	-signoff sim signoff/sevclk.toml osc --corner tt --samples $(SAMPLES) -j $(JOBS) \
	    --out build/mismatch > build/mismatch.log 2>&1
	set -o pipefail; tclsh scripts/mismatch.tcl build/mismatch/spec/osc f_khz | tee build/mismatch.txt

# Each block's shortest bench at the crossings of supply, temperature,
# process and passives
crossings: all
	set -o pipefail; signoff run crossings/sevclk_crossings.toml 2>&1 | tee build/crossings.log

# --------------------------------------------------------------------------
# Real-number model: fitted parameters and records
# --------------------------------------------------------------------------
MODEL_CORNERS := tt slow fast

# Runs the model bench at each corner and copies its fitted parameter file
# to model/params; make -j3 runs the corners side by side.
.PHONY: model-params $(MODEL_CORNERS:%=model-params-%) records
model-params: $(MODEL_CORNERS:%=model-params-%)

$(MODEL_CORNERS:%=model-params-%): model-params-%: all
	@mkdir -p build/model model/params
	signoff sim signoff/sevclk.toml model --corner $* --out build/model/$* > build/model/$*.log 2>&1 \
	    || { tail -n 20 build/model/$*.log; exit 1; }
	@test -f build/model/$*/spec/model/$*/sevclk_$*.par \
	    || { tail -n 20 build/model/$*.log; exit 1; }
	{ echo "# Copied by make model-params-$* from build/model/$*/spec/model/$*."; \
	  cat build/model/$*/spec/model/$*/sevclk_$*.par; } > model/params/$*.par
	@grep -h '^model $*' build/model/$*.log

# Frequency tables under build/records and plots in doc/, from the
# committed parameter files; needs gnuplot (Debian package gnuplot-nox)
records: $(MODEL_CORNERS:%=model/params/%.par) scripts/model_records.tcl scripts/model_records.gp \
         benches/model_tb.sv model/sevclk_model.sv
	@command -v gnuplot > /dev/null || { echo "gnuplot is missing (Debian package gnuplot-nox)"; exit 1; }
	tclsh scripts/model_records.tcl model/params build/records
	gnuplot -e "records='build/records'; doc='doc'" scripts/model_records.gp

clean:
	rm -rf build
