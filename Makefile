# skarn-lna: top-level Makefile. Run from the repository root.

RTL_SRC   := rtl/trim_sar.sv rtl/trim_sar_cosim.sv
COSIM_DIR := build/cosim
COSIM_SO  := $(COSIM_DIR)/trim_sar_cosim.so
LOGIC_DIR := build/logic
JOBS      ?= 2

LAYOUT_DIR := build/layout
DRAWN      := lna_stage1 lna_stage2 det_pair comparator bias skarn_core
# The kit's PCells are Python: no bytecode may be written into $(PDK_ROOT)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHONDONTWRITEBYTECODE=1

FLOW_DIR   := build/flow
FLOW_GDS   := $(FLOW_DIR)/results/ihp-sg13g2/trim_sar/base/6_final.gds

CLEAN_DIRS := $(COSIM_DIR) $(LOGIC_DIR) $(LAYOUT_DIR) $(FLOW_DIR) build/model-params

.PHONY: all rtl layout picture kit-rules crossings logic-test clean trim trim-step test unit-test signoff plots flow flow-picture model-params phase p1db ground-range power-search

all: rtl

rtl: $(COSIM_SO)

# vlnggen (an ngspice script) runs Verilator and g++ in the current folder and names the
# library after the first *.v argument; with .sv sources it writes ".so", renamed here. It
# exits 0 even when a step fails, so the library's presence is the check. No -march flags.
$(COSIM_SO): $(RTL_SRC)
	verilator --lint-only -Wall --top-module trim_sar_cosim $(RTL_SRC)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- -j $(JOBS) --top-module trim_sar_cosim \
	  $(abspath $(RTL_SRC)) < /dev/null > vlnggen.log 2>&1 || true
	@if [ ! -f $(COSIM_DIR)/.so ]; then \
	  cat $(COSIM_DIR)/vlnggen.log; echo "make rtl: vlnggen built no library"; exit 1; fi
	mv $(COSIM_DIR)/.so $@
	@echo "built $@"

$(LOGIC_DIR)/tb_trim_sar.vvp: rtl/trim_sar.sv tests/logic/tb_trim_sar.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $@ rtl/trim_sar.sv tests/logic/tb_trim_sar.sv

# Both parts run; the target fails if either fails (exit status or summary line).
logic-test: $(LOGIC_DIR)/tb_trim_sar.vvp $(COSIM_SO)
	@mkdir -p $(LOGIC_DIR)
	@bad=0; \
	echo "== directed test: tests/logic/tb_trim_sar.sv (Icarus)"; \
	vvp -n $(LOGIC_DIR)/tb_trim_sar.vvp > $(LOGIC_DIR)/tb_trim_sar.log 2>&1; rc=$$?; \
	cat $(LOGIC_DIR)/tb_trim_sar.log; \
	if [ $$rc -ne 0 ] || ! grep -q '^failures = 0$$' $(LOGIC_DIR)/tb_trim_sar.log; then \
	  echo "logic-test: directed test FAILED (exit $$rc)"; bad=1; fi; \
	echo "== smoke deck: tests/logic/smoke_cosim.sp (ngspice, d_cosim)"; \
	ngspice -b tests/logic/smoke_cosim.sp > $(LOGIC_DIR)/smoke_cosim.log 2>&1; rc=$$?; \
	grep -E '^(reset|search|end):|^t_done|^MISS|^smoke|[Ee]rror|abort|Cannot' \
	  $(LOGIC_DIR)/smoke_cosim.log; \
	if [ $$rc -ne 0 ] || ! grep -q '^smoke failures = 0$$' $(LOGIC_DIR)/smoke_cosim.log; then \
	  echo "logic-test: smoke deck FAILED (exit $$rc; log $(LOGIC_DIR)/smoke_cosim.log)"; bad=1; fi; \
	echo "== controller benches: tests/logic/run_logic.sh (Icarus: around the model, reset test)"; \
	SIGNOFF_DIR=$(LOGIC_DIR) sh tests/logic/run_logic.sh > $(LOGIC_DIR)/run_logic.out 2>&1; rc=$$?; \
	cat $(LOGIC_DIR)/run_logic.out; \
	if [ $$rc -ne 0 ] || ! grep -q '^failures = 0$$' $(LOGIC_DIR)/run_logic.out \
	  || ! grep -q '^unknown_outputs = 0$$' $(LOGIC_DIR)/run_logic.out; then \
	  echo "logic-test: controller benches FAILED (exit $$rc)"; bad=1; fi; \
	if [ $$bad -ne 0 ]; then exit 1; fi; \
	echo "logic-test: passed"

# klayout runs the kit's PCells (KLAYOUT_PATH); each listed cell's GDS must then exist.
# core.py writes each leaf's GDS; skarn_core.py draws the leaves again into the macro's top.
layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/core.py
	$(KLAYOUT_ENV) klayout -zz -r layout/skarn_core.py
	@for cell in $(DRAWN); do test -s $(LAYOUT_DIR)/$$cell.gds || { echo "make layout: no $(LAYOUT_DIR)/$$cell.gds"; exit 1; }; done

picture: layout flow
	$(KLAYOUT_ENV) klayout -zz -r layout/picture.py

# The controller through the kit's stock OpenROAD flow in $(FLOW_DIR) (flow/run.sh, as the
# signoff bench flow runs it): prints route_violations, setup_slack_ns and hold_slack_ns.
flow:
	FLOW_WORK=$(FLOW_DIR) flow/run.sh

flow-picture: flow
	$(KLAYOUT_ENV) FLOW_GDS=$(FLOW_GDS) klayout -zz -r flow/picture.py

# The project's own measure of two kit rules (LU.b, wide-metal spacing) on every drawn cell.
kit-rules: layout
	python3 layout/kit_rules.py $(addprefix $(LAYOUT_DIR)/,$(addsuffix .gds,$(DRAWN)))

# Stages: sparam; bias: power; detectors and comparator: offset without mismatch. Every run is
# kept, failures too; the target fails if a run could not be made.
CROSS_CORNERS := ss_cold_hv ff_hot_lv tt_bcs tt_wcs
CROSS_BENCHES := sparam power offset
crossings: layout
	@mkdir -p build/crossings; : > build/crossings/summary.txt; rc=0; \
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	  samples=; [ $$bench = offset ] && samples="--samples 0"; \
	  echo "== $$bench at $$corner" | tee -a build/crossings/summary.txt; \
	  signoff sim signoff/crossings/skarn_lna.toml $$bench --corner $$corner $$samples \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 || rc=1; \
	  grep -E "^($$bench |row )" build/crossings/$$bench.$$corner.log | tee -a build/crossings/summary.txt; \
	done; done; exit $$rc

# The gain at every code with each ground pin's path at 0, 50 and 100 pH (benches/range.sp,
# signoff/ground/skarn_lna.toml), at the four corners, outside CI; every run is kept.
RANGE_CORNERS ?= tt ss_hot ss_cold ff_cold
ground-range: layout
	@mkdir -p build/ground-range; rc=0; \
	for corner in $(RANGE_CORNERS); do \
	  signoff sim signoff/ground/skarn_lna.toml range --corner $$corner \
	    --out build/ground-range/$$corner > build/ground-range/$$corner.log 2>&1 || rc=1; \
	  grep -E "^(range |Not a sign-off|.*[Ee]rror)" build/ground-range/$$corner.log; \
	done; exit $$rc

# The comparator's trip at 0, 90, 180 and 270 degrees between the RF and REF tones (benches/phase.sp,
# signoff/ground/phase.toml), outside CI, on the drawn leaves' extracted netlists.
# Every corner's run is kept; the target fails if a run fails or misses its row.
PHASE_CORNERS ?= tt ss_cold
phase: layout
	@mkdir -p build/phase; rc=0; \
	for corner in $(PHASE_CORNERS); do \
	  echo "== phase at $$corner"; \
	  signoff sim signoff/ground/phase.toml phase --corner $$corner \
	    --out build/phase/$$corner > build/phase/$$corner.log 2>&1 || rc=1; \
	  cat build/phase/$$corner.log; \
	done; exit $$rc

# The datasheet's plots (docs/plot_*.png) from the last `make signoff` (build/signoff/skarn_lna);
# ImageMagick's convert draws them. Outside CI.
plots:
	python3 docs/plots.py build/signoff/skarn_lna --out docs

clean:
	rm -rf $(CLEAN_DIRS)

# The model's parameters at tt for the logic bench: the model bench's block runs (signoff sim),
# its parameter file copied under a first line that names this target.
MODEL_RUN := build/model-params
model-params: layout
	rm -rf $(MODEL_RUN)
	signoff sim signoff/skarn_lna.toml model --corner tt --out $(MODEL_RUN)
	@test -s $(MODEL_RUN)/spec/model/tt/model_params.txt || { echo "make model-params: the model bench wrote no parameters"; exit 1; }
	{ echo "# generated by make model-params (signoff sim signoff/skarn_lna.toml model --corner tt, benches/model.py): block runs at tt, 27 C, 1.2 V"; \
	  tail -n +2 $(MODEL_RUN)/spec/model/tt/model_params.txt; } > tests/cases/model_tt.params
	@echo "wrote tests/cases/model_tt.params"

# The input P1dB at tt, code 8, for the datasheet (signoff/extra, outside CI): the stages, bias and
# coils (the stages extracted), a staircase of input power at 5.8 GHz (benches/p1db.sp).
p1db: layout
	signoff sim signoff/extra/skarn_lna.toml p1db --corner tt --out build/p1db

# The lowest input power at which the strong bench fails (a mean base current reversed, Vcb at
# BVcbo's 3.8 V, reverse Vbe at BVebo's 1.0 V, or the gain not back within 0.1 dB), to 1 dB by
# bisection from -10 dBm up to +5 dBm (benches/power_search.py; signoff sim ... strong --at pin=P),
# the corners two at a time, outside CI. Every step's run is kept; build/power-search/summary.txt.
POWER_CORNERS ?= ss_cold ff_cold
power-search: layout
	python3 benches/power_search.py $(POWER_CORNERS) --out build/power-search

trim: $(COSIM_SO) layout
	signoff sim signoff/skarn_lna.toml trim --corner tt

# The loop deck's time step against half of it (outside CI): the closed loop at tt with the
# trim bench's 8 ps and with 4 ps, side by side on two threads; the trip must agree within 0.05 dB.
trim-step: $(COSIM_SO) layout
	@mkdir -p build/trim-step; rc=0; \
	signoff sim signoff/skarn_lna.toml trim --corner tt --out build/trim-step/8ps > build/trim-step/8ps.log 2>&1 & p8=$$!; \
	TRIM_STEP_PS=4 signoff sim signoff/skarn_lna.toml trim --corner tt --out build/trim-step/4ps > build/trim-step/4ps.log 2>&1 & p4=$$!; \
	wait $$p8 || rc=1; wait $$p4 || rc=1; \
	for s in 8ps 4ps; do echo "== $$s"; grep -E "^(trip_db|code|settle_mv|unresolved|done_ns) " build/trim-step/$$s/spec/trim/tt/run.log; done; \
	python3 benches/step_check.py build/trim-step/8ps/spec/trim/tt/run.log build/trim-step/4ps/spec/trim/tt/run.log || rc=1; exit $$rc

unit-test:
	python3 -m unittest discover -s tests -p 'test_*.py'

# signoff run whole on each configuration; the pending list is printed whatever the verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The drawn blocks' own configurations (small: DRC, LVS, one row) run on one core each beside
# the whole macro's, whose trim bench is the long pole; their logs follow its report.
signoff: $(COSIM_SO) layout
	@mkdir -p build/ci; rc=0; bg=; \
	for config in $(filter-out signoff/skarn_lna.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j 1 $$config > build/ci/$$name.log 2>&1 & bg="$$bg $$!:$$config"; done; \
	echo "== signoff run signoff/skarn_lna.toml"; signoff run signoff/skarn_lna.toml || rc=1; \
	for job in $$bg; do wait $${job%%:*} || rc=1; config=$${job#*:}; \
	  echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

# The unit tests run last: tests/test_deck_straps.py holds the decks' strap capacitances to the
# skarn_core extraction that the signoff run simulated (build/signoff/skarn_lna). Every part runs;
# the target fails if any failed.
test:
	@rc=0; for part in logic-test kit-rules signoff unit-test; do \
	  $(MAKE) --no-print-directory $$part || rc=1; done; exit $$rc
