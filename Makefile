# ==========================================================================
# Makefile                 sevclk build, main job and tests
# ==========================================================================
SHELL       := /bin/bash
export TMPDIR ?= /tmp

CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TCL_TESTS   := $(wildcard tests/test_*.tcl)

.PHONY: all sim test signoff tcltests clean mismatch crossings

# --------------------------------------------------------------------------
# Build
# --------------------------------------------------------------------------
all: build/sevclk_wake.spice build/flow/timing_slow.rpt build/flow/timing_fast.rpt build/flow/equiv.log \
     build/gds/sevclk_core.gds

build/sevclk_wake.v: rtl/sevclk_wake.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	mkdir -p build
	yosys -q -l build/synth.log -c rtl/synth.tcl

# --------------------------------------------------------------------------
# Wake gate through the stock flow
# --------------------------------------------------------------------------
include flow/corners.mk

FLOW_RESULTS := build/flow/results/sky130hd/sevclk_wake/base
FLOW_INPUTS  := rtl/sevclk_wake.sv flow/config.mk flow/corners.mk flow/sevclk_wake.sdc
KIT_CDL      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
OPENROAD     := openroad -no_init -threads 2 -exit
LIB_slow     := $(SLOW_LIB_FILES)
LIB_fast     := $(FAST_LIB_FILES)

# The stock flow follows its stages but not its settings, so any change of
# input starts it again in an empty folder. The stamp is written only once
# the whole flow has passed, so a failed run never counts as finished.
build/flow/finished: $(FLOW_INPUTS)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not hold the stock flow"; exit 1; }
	rm -rf build/flow
	mkdir -p build/flow
	@start=$$(date +%s); \
	 if $(MAKE) -C build/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	        WORK_HOME=. NUM_CORES=2 > build/flow/flow.log 2>&1; then \
	     echo "flow_wall_s = $$(( $$(date +%s) - start ))" > $@; cat $@; \
	 else \
	     tail -n 30 build/flow/flow.log; echo "stock flow FAILED, see build/flow/flow.log"; exit 1; \
	 fi

build/flow/timing_%.rpt: build/flow/finished flow/timing.tcl flow/sevclk_wake.sdc
	TIMING_LIBERTY=$(LIB_$*) TIMING_RESULTS=$(FLOW_RESULTS) TIMING_REPORT=$@ \
	    $(OPENROAD) flow/timing.tcl > build/flow/timing_$*.log 2>&1 \
	    || { tail -n 20 build/flow/timing_$*.log; exit 1; }

build/flow/equiv.log: build/sevclk_wake.v build/flow/finished flow/equiv.tcl
	EQUIV_GOLD=build/sevclk_wake.v EQUIV_GATE=$(FLOW_RESULTS)/6_final.v \
	    yosys -q -l $@.tmp -c flow/equiv.tcl > /dev/null 2>&1 \
	    || { grep -E 'ERROR|FAIL' $@.tmp; echo "routed wake gate differs from rtl/synth.tcl"; exit 1; }
	mv $@.tmp $@

build/sevclk_wake.spice: build/flow/finished flow/netlist.tcl
	NETLIST_RESULTS=$(FLOW_RESULTS) NETLIST_CDL=$(KIT_CDL) NETLIST_OUTPUT=$@ \
	    $(OPENROAD) flow/netlist.tcl > build/flow/netlist.log 2>&1 \
	    || { tail -n 20 build/flow/netlist.log; exit 1; }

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

# pictures for the documents, not part of all; the wake-up waveform comes
# from the wake bench of the last sign-off run at tt
.PHONY: plot
plot: doc/sevclk_core_layout.png doc/sevclk_wake.png

doc/sevclk_wake.png: build/signoff/sevclk/spec/wake/tt/wake.dat scripts/plot_wake.tcl
	tclsh scripts/plot_wake.tcl $< $@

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
	@rm -f build/test/results build/test/*.result
	@# The gate bench and the Tcl tests take one core each, so they run beside
	@# the sign-off runs; each writes its own result lines, read after all end.
	@( if ngspice -b benches/wake_gate_dev.sp > build/test/wake_gate_dev.log 2>&1 \
	      && grep -q '^failures = 0$$' build/test/wake_gate_dev.log; then result=passed; else result=failed; fi; \
	   echo "$$result wake_gate_dev" > build/test/wake_gate_dev.result ) & \
	 ( for script in $(TCL_TESTS); do \
	       name=$$(basename $$script .tcl); \
	       tclsh $$script > build/test/$$name.log 2>&1; code=$$?; \
	       summary=$$(grep -E 'Total[[:space:]]+[0-9]+' build/test/$$name.log | tail -n 1); \
	       passed=$$(echo "$$summary" | awk '{for (i = 1; i < NF; i++) if ($$i == "Passed") print $$(i+1)}'); \
	       failed=$$(echo "$$summary" | awk '{for (i = 1; i < NF; i++) if ($$i == "Failed") print $$(i+1)}'); \
	       if [ -z "$$passed" ] || [ -z "$$failed" ]; then passed=0; failed=1; fi; \
	       if [ $$code -ne 0 ] && [ $$failed -eq 0 ]; then failed=1; fi; \
	       echo "$$summary" > build/test/$$name.summary; \
	       for i in $$(seq 1 $$passed); do echo "passed $$name"; done; \
	       for i in $$(seq 1 $$failed); do echo "failed $$name"; done; \
	   done > build/test/tcl.result ) & \
	 for config in $(CONFIGS); do \
	     name=$$(basename $$config .toml); \
	     start=$$(date +%s); \
	     if signoff run $$config > build/test/$$name.signoff.log 2>&1; then result=passed; \
	     else result=failed; fi; \
	     tail -n 1 build/test/$$name.signoff.log; \
	     echo "signoff $$name: $$result in $$(( $$(date +%s) - start )) s"; \
	     echo "$$result signoff-$$name" >> build/test/results; \
	 done; \
	 wait; \
	 for script in $(TCL_TESTS); do \
	     name=$$(basename $$script .tcl); \
	     if [ -f build/test/$$name.summary ]; then cat build/test/$$name.summary; \
	     else echo "$$name: no result"; echo "failed $$name" >> build/test/results; fi; \
	 done; \
	 cat build/test/tcl.result >> build/test/results 2>/dev/null || echo "failed tcl-tests" >> build/test/results; \
	 if [ -f build/test/wake_gate_dev.result ]; then cat build/test/wake_gate_dev.result >> build/test/results; \
	 else echo "failed wake_gate_dev" >> build/test/results; fi; \
	 echo "wake gate on kit cells: $$(cut -d' ' -f1 build/test/wake_gate_dev.result 2>/dev/null || echo failed)"
	@passed=$$(grep -c '^passed' build/test/results || true); \
	 failed=$$(grep -c '^failed' build/test/results || true); \
	 echo "$$passed passed, $$failed failed"; \
	 test $$failed -eq 0

# --------------------------------------------------------------------------
# Long runs outside CI
# --------------------------------------------------------------------------
# Untrimmed spread of the oscillator at typical. The sign-off row takes 30
# samples; this run takes SAMPLES. Rows that fail do not stop the spread.
# Then the trim steps of the bank alone over as many samples, where any
# failed run stops the target.
SAMPLES     ?= 200
JOBS        ?= 3

mismatch: all
	-signoff sim signoff/sevclk.toml osc --corner tt --samples $(SAMPLES) -j $(JOBS) \
	    --out build/mismatch > build/mismatch.log 2>&1
	set -o pipefail; tclsh scripts/mismatch.tcl build/mismatch/spec/osc f_khz | tee build/mismatch.txt
	signoff sim mismatch/sevclk_bank.toml trim_bank --corner tt --samples $(SAMPLES) -j $(JOBS) \
	    --out build/mismatch_bank > build/mismatch_bank.log 2>&1 \
	    || { tail -n 20 build/mismatch_bank.log; exit 1; }
	set -o pipefail; tclsh scripts/trim_steps.tcl build/mismatch_bank/spec/trim_bank | tee -a build/mismatch.txt

# Each block's shortest bench at the crossings of supply, temperature,
# process and passives
crossings: all
	set -o pipefail; signoff run crossings/sevclk_crossings.toml 2>&1 | tee build/crossings.log

# --------------------------------------------------------------------------
# Real-number model: fitted parameters and records
# --------------------------------------------------------------------------
MODEL_CORNERS := tt slow fast

# Runs the model bench at each corner and copies its fitted parameter file
# to model/params; make -j3 runs the corners side by side. signoff sim
# judges the timing capacitor's typical-only row at every corner it is
# given, so the run's status is not used: the fit must meet model_err.
.PHONY: model-params $(MODEL_CORNERS:%=model-params-%) records
model-params: $(MODEL_CORNERS:%=model-params-%)

$(MODEL_CORNERS:%=model-params-%): model-params-%: all
	@mkdir -p build/model model/params
	-signoff sim signoff/sevclk.toml model --corner $* --out build/model/$* > build/model/$*.log 2>&1
	@grep -q '^row model_err, met ' build/model/$*.log \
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
