# Thudra build, tests and sign-off

SHELL := /bin/bash
BUILD := build
BIN := $(BUILD)/bin
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CROSSINGS := slow_cold fast_hot_low fast_mos_slow_passives slow_mos_fast_passives
CROSSING_LANES ?= 2
CROSSING_VCO_THREADS ?= 1

.PHONY: all cpp quick unit rtl-test test signoff pending logic-reset logic-bench flow lock-typical pump-review loop-step-check loop-tencycle-check loop-low crossings clean

all: cpp

# C++ model, measurements and bench drivers
cpp:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Loop model's cold start at typical through the Verilated logic, plotted; builds only what the trace needs
quick:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS) --target start_trace
	$(BIN)/start_trace tests/cases/model_parameters_tt.txt $(BUILD)/quick
	tools/plot_start.sh $(BUILD)/quick $(BUILD)/quick/cold_start_tt.png

# Measurement and model tests
unit: cpp
	@for t in $(BIN)/test_*; do echo "== $$t"; $$t || exit 1; done

# Logic testbenches and reset tests in Icarus, each on every module in rtl/ but the co-simulation wrapper
rtl-test:
	@mkdir -p $(BUILD)/rtl
	@for tb in tests/rtl/tb_*.sv tests/rtl/reset_*.sv; do \
	  name=$$(basename $$tb .sv); echo "== $$name"; \
	  iverilog -g2012 -I tests/rtl -o $(BUILD)/rtl/$$name.vvp -s $$name $(filter-out rtl/mash_cosim.sv,$(wildcard rtl/*.sv)) $$tb || exit 1; \
	  vvp -n $(BUILD)/rtl/$$name.vvp || exit 1; \
	done

# Reset test of the whole control logic, printed as a sign-off figure
logic-reset:
	@mkdir -p $(BUILD)/rtl
	@iverilog -g2012 -I tests/rtl -o $(BUILD)/rtl/reset.vvp -s reset_thudra_ctrl $(filter-out rtl/mash_cosim.sv,$(wildcard rtl/*.sv)) tests/rtl/reset_thudra_ctrl.sv
	@vvp -n $(BUILD)/rtl/reset.vvp > $(BUILD)/rtl/reset.log; cat $(BUILD)/rtl/reset.log >&2
	@grep -q '^[0-9]* passed, [0-9]* failed$$' $(BUILD)/rtl/reset.log || { echo "logic-reset: no closing line" >&2; exit 1; }
	@n=$$(sed -n 's/^unknown output samples: \([0-9]*\)$$/\1/p' $(BUILD)/rtl/reset.log); \
	 [ -n "$$n" ] || { echo "logic-reset: no unknown-output count" >&2; exit 1; }; \
	 echo "unknown_outputs = $$n"

# Logic closed around the loop model, on the committed typical parameter set
logic-bench: cpp
	$(BIN)/logic_bench

# The stock flow on the logic is not set up yet, so this bench cannot run
flow:
	@echo "flow: no flow script for the logic yet" >&2; exit 1

# Sign-off on every configuration, then the open items
signoff: cpp
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c | tee $(BUILD)/signoff-$$(basename $$c .toml).txt; \
	  s=$${PIPESTATUS[0]}; [ $$s -ne 0 ] && rc=$$s; \
	  tail -n 1 $(BUILD)/signoff-$$(basename $$c .toml).txt | grep -q '^SIGNOFF \(PASS\|OPEN\)' || rc=1; \
	done; $(MAKE) -s pending; exit $$rc

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: unit rtl-test signoff

# Locked loop at one corner, with the lock transient plotted
lock-typical: cpp
	rm -rf $(BUILD)/lock_$(CORNER)
	set -o pipefail; source tools/dev_env.sh $(CORNER) $(BUILD)/lock_$(CORNER) && $(BIN)/characterise loop | tee $(BUILD)/lock_$(CORNER)/figures.txt
	tools/plot_lock.sh $(BUILD)/lock_$(CORNER) doc/img/lock_transient_$(CORNER).png

# Pump runs that no row judges, at every corner and on the mismatch samples, outside CI
# Two runs go side by side, each with one ngspice process. A failed run is recorded in the results file and the
# others go on, and the target fails after writing it.
pump-review: cpp
	tools/pump_review.sh $(BUILD)/pump_review doc/pump_review.md

# Settling run against a run at half its step ceiling, at one corner; exits non-zero when they differ
loop-step-check: cpp
	rm -rf $(BUILD)/step_check_$(CORNER)
	set -o pipefail; source tools/dev_env.sh $(CORNER) $(BUILD)/step_check_$(CORNER) && $(BIN)/characterise loop-step-check | tee $(BUILD)/step_check_$(CORNER)/figures.txt

# Ten transistor cycles against a run at half their step ceiling, at one corner
loop-tencycle-check: cpp
	rm -rf $(BUILD)/tencycle_check_$(CORNER)
	set -o pipefail; source tools/dev_env.sh $(CORNER) $(BUILD)/tencycle_check_$(CORNER) && $(BIN)/characterise loop-tencycle-check | tee $(BUILD)/tencycle_check_$(CORNER)/figures.txt

# Loop bench in the low mode at a channel whose modulator sequence does not repeat (F = 13631 / 2^20)
# Slow and fast run side by side, each bench holding two ngspice processes, and typical after them. Each corner gets
# its own folder with the commit, the figures, the log and the exit status, and a failed corner does not stop the
# others. LOOP_LOW_CORNERS=NAME reruns one corner.
LOOP_LOW_CHANNEL ?= 20.013
LOOP_LOW_CORNERS ?= slow fast tt
loop-low: cpp
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo '+changes')"; \
	run() { \
	  dir=$(BUILD)/loop_low/$$1; rm -rf $$dir; mkdir -p $$dir; echo $$commit > $$dir/commit; \
	  echo "== loop-low: N = $(LOOP_LOW_CHANNEL) at $$1, started $$(date -u +%H:%M:%S)"; \
	  ( source tools/dev_env.sh $$1 $$dir && THUDRA_LOOP_CHANNEL=$(LOOP_LOW_CHANNEL) exec $(BIN)/characterise loop ) > $$dir/figures.txt 2> $$dir/log.txt; \
	  status=$$?; echo $$status > $$dir/status; \
	  echo "== loop-low: $$1, status $$status, ended $$(date -u +%H:%M:%S)"; \
	}; \
	first=$$(for c in $(LOOP_LOW_CORNERS); do [ $$c != tt ] && echo $$c; done); \
	for c in $$first; do run $$c & done; wait; \
	for c in $(LOOP_LOW_CORNERS); do [ $$c = tt ] && run tt; done; true
	@for dir in $(BUILD)/loop_low/*/; do \
	  corner=$$(basename $$dir); status=$$(cat $$dir/status 2>/dev/null || echo missing); \
	  cpu=$$(awk '/^ngspice .*: [0-9.]+ s CPU$$/ { total += $$(NF - 2) } END { printf "%.0f", total }' $$dir/log.txt); \
	  printf '%-6s commit %-16s status %-7s %6s s ngspice CPU\n' $$corner $$(cat $$dir/commit 2>/dev/null || echo unknown) $$status $$cpu; \
	  sed 's/^/   /' $$dir/figures.txt; \
	  [ "$$status" = 0 ] || echo "   $$(tail -n 1 $$dir/log.txt)"; \
	done | tee $(BUILD)/loop_low/summary.txt; \
	! grep -q '^[a-z]* *commit .* status [^0]' $(BUILD)/loop_low/summary.txt

# Shortest benches at every crossing of the corners, outside CI
# Blocks runs go one after another with the pfdcp runs beside them (CROSSING_LANES=1 runs everything in turn).
# A blocks run holds three ngspice processes for its divider and CROSSING_VCO_THREADS for the oscillator, so the
# defaults keep the sweep to five. A failed run is recorded and the sweep goes on. Each run replaces only its own
# folder, so CROSSINGS=NAME reruns one crossing beside the others.
crossings: cpp
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo '+changes')"; \
	run() { \
	  dir=$(BUILD)/crossings/$$1-$$2; rm -rf $$dir; mkdir -p $$dir; echo $$commit > $$dir/commit; \
	  echo "== crossings: $$2 at $$1, started $$(date -u +%H:%M:%S)"; \
	  ( source tools/dev_env.sh $$1 $$dir && THUDRA_VCO_THREADS=$(CROSSING_VCO_THREADS) exec $(BIN)/characterise $$2 ) > $$dir/figures.txt 2> $$dir/log.txt; \
	  status=$$?; echo $$status > $$dir/status; \
	  echo "== crossings: $$2 at $$1, status $$status, ended $$(date -u +%H:%M:%S)"; \
	}; \
	lane() { for crossing in $(CROSSINGS); do run $$crossing $$1; done; }; \
	if [ $(CROSSING_LANES) -ge 2 ]; then lane blocks & lane pfdcp & wait; else lane blocks; lane pfdcp; fi
	@for dir in $(BUILD)/crossings/*-*/; do \
	  run=$$(basename $$dir); status=$$(cat $$dir/status 2>/dev/null || echo missing); \
	  cpu=$$(awk '/^ngspice .*: [0-9.]+ s CPU$$/ { total += $$(NF - 2) } END { printf "%.0f", total }' $$dir/log.txt); \
	  figures=$$(grep -c . $$dir/figures.txt); \
	  printf '%-32s commit %-16s status %-7s %4s figures %6s s ngspice CPU\n' $$run $$(cat $$dir/commit 2>/dev/null || echo unknown) $$status $$figures $$cpu; \
	  [ "$$status" = 0 ] && [ $$figures -gt 0 ] || echo "   $$(tail -n 1 $$dir/log.txt)"; \
	done | tee $(BUILD)/crossings/summary.txt; \
	! grep -q '^   ' $(BUILD)/crossings/summary.txt

clean:
	rm -rf $(BUILD)
