PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/igualperiod.toml
CORNER ?= tt
RTH ?= 0.55

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
VVP := build/rtl/sequencer.vvp
GDS := build/layout/isrc.gds
GATES := build/gates/sequencer.spice

.PHONY: all build sim test pytest signoff bench logic startup-cases crossings clean

all: build

# BUILD
# The decks load the sequencer from build/rtl through d_cosim. The gates deck
# simulates the routed sequencer from build/gates.
build: $(VVP) $(GDS) $(GATES)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $(RTL)

# ROUTED SEQUENCER
# The stock flow in a folder of its own, so that the flow bench can run beside the
# decks that read this netlist. The ports follow the order of the gates deck.
GATES_FLOW := build/gates/flow
GATES_RESULTS := $(GATES_FLOW)/results/ihp-sg13g2/sequencer/base
GATES_PORTS := cmp restart rstn mode[1] mode[0] s_refp s_refn s_ntcp s_ntcn s_oa s_ob \
  cal1 del1 cal2 del2 cal3 pre out VDD VSS

.PHONY: gates
gates: $(GATES)

$(GATES): rtl/sequencer.sv $(wildcard flow/*) igualperiod/routed.py
	mkdir -p $(dir $@)
	flow/run.sh $(GATES_FLOW) > build/gates/flow.txt
	$(PYTHON) -m igualperiod.routed $(GATES_RESULTS)/6_final.cdl $(GATES_RESULTS)/6_final.spef \
	  $@ --ports '$(GATES_PORTS)'

# LAYOUT
# The isrc core from the kit's PCells. The PCell library writes temporary files on
# import, so every run gets its own TMPDIR.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
KLAYOUT_TECH ?= $(or $(KLAYOUT_PATH),$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout)

.PHONY: layout
layout: $(GDS)

$(GDS): layout/isrc.py
	mkdir -p $(dir $@)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/isrc.py; \
	  status=$$?; rm -rf $$tmp; exit $$status

# The datasheet's curves, from the model sweeps and a signoff run's values.csv:
# make plots VALUES=build/signoff/igualperiod/spec/values.csv
VALUES ?= build/signoff/igualperiod/spec/values.csv

.PHONY: plots
plots:
	$(PYTHON) doc/plot_results.py build/model/linearity.txt build/model/resolution.txt $(VALUES) doc

doc/isrc_layout.png: $(GDS) layout/plot.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/plot.py $(GDS) $@; \
	  status=$$?; rm -rf $$tmp; exit $$status

# MAIN JOB
# The whole circuit at one corner in MODE 01, four phases, decoded as the host does.
# A run takes several CPU minutes, so the sequencer's phase reports are shown as
# they come, and the packet times and M are printed at the end.
SIM_OUT := build/sim
FIGURES := (t_off_us|t_ref_us|t_x_us|\bm|ratio_error_fs_pct)=[^,]*

sim: build
	@echo "top at $(CORNER), rth_ratio $(RTH): about 20 CPU minutes, phase reports follow"
	@rm -rf $(SIM_OUT); mkdir -p $(SIM_OUT); \
	$(SIGNOFF) sim $(CONFIG) top --corner $(CORNER) --at rth_ratio=$(RTH) \
	  --out $(SIM_OUT)/run > $(SIM_OUT)/signoff.txt 2>&1 & pid=$$!; \
	while kill -0 $$pid 2>/dev/null && [ -z "$$(find $(SIM_OUT)/run -name run.log 2>/dev/null)" ]; do \
	  sleep 2; \
	done; \
	log=$$(find $(SIM_OUT)/run -name run.log 2>/dev/null | head -n 1); \
	if [ -n "$$log" ]; then tail -n +1 -f --pid=$$pid "$$log" | grep --line-buffered '^sequencer:'; fi; \
	wait $$pid; status=$$?; \
	grep -oE '$(FIGURES)' $(SIM_OUT)/signoff.txt | sed 's/=/ = /'; \
	[ $$status -eq 0 ] || cat $(SIM_OUT)/signoff.txt; \
	exit $$status

# One bench at one corner while designing: make bench BENCH=isrc CORNER=tt
# Mismatch samples are left out unless SAMPLES asks for them (the isrc rows use 30).
SAMPLES ?= 0

bench: build
	@echo "$(BENCH) at $(CORNER) with $(SAMPLES) mismatch samples"
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the limits files are included by them.
# A drawn block's configuration runs on two cores, as its KLayout decks need, beside
# the others, and its report is printed once the whole run is over.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ANALOG := $(shell grep -l 'kind = "analog"' $(CONFIGS) $(CONFIGS:.toml=.limits.toml) 2>/dev/null | sed 's/\.limits//' | sort -u)

signoff: build
	@status=0; pids=""; \
	for config in $(filter $(ANALOG),$(CONFIGS)); do \
	  log=build/$$(basename $$config .toml).signoff.txt; \
	  $(SIGNOFF) run $$config -j 2 > $$log 2>&1 & pids="$$pids $$!:$$log"; \
	done; \
	for config in $(filter-out $(ANALOG),$(CONFIGS)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat $${entry#*:}; \
	done; \
	exit $$status

clean:
	rm -rf build

# LOGIC BENCH
# Prints failures and reset_unknown for signoff; a compile error fails the bench.
logic: build/rtl/sequencer_tb.vvp
	vvp -n build/rtl/sequencer_tb.vvp | grep -E '^(failures|reset_unknown|FAIL|UNKNOWN)'

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv benches/sequencer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sequencer_tb rtl/sequencer.sv benches/sequencer_tb.sv

# START-UP CASES
# The design review's start-up variants at one corner, too long for CI. Every
# variant runs, and the target fails if any of them does:
# make startup-cases CORNER=tt
startup-cases: build
	@status=0; for variant in 1 2 3 4 5 6; do \
	  $(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER) --at variant=$$variant \
	    --out build/signoff/startup_case_$$variant || status=1; \
	done; exit $$status

# CORNER CROSSINGS
# Each block's shortest bench at the crossings of crossings/crossings.toml and at
# slow_cold, outside CI. Every result is kept in build/crossings/summary.txt,
# failures too, and the target fails if any row does.
CROSSING_BENCHES := comparator ota_loop ota_noise vi_loop ls_up isrc vpark_loop isrc_preset
CROSSING_CORNERS := slow_cold fast_hot_3v0 fast_hot_wcs slow_cold_bcs

crossings: build
	@mkdir -p build/crossings; : > build/crossings/summary.txt; status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.txt 2>&1 || status=1; \
	    grep -E '^(row|$$bench )' build/crossings/$$bench-$$corner.txt >> build/crossings/summary.txt \
	      || echo "$$bench $$corner: no result, see build/crossings/$$bench-$$corner.txt" >> build/crossings/summary.txt; \
	  done; \
	done; \
	cat build/crossings/summary.txt; exit $$status

# REVIEW CASES
# The design review's open cases on the whole circuit at one corner, outside CI:
# make review-cases CORNER=tt
# Each case runs benches/cases.sp through signoff, with a configuration made here
# that adds that deck to the project's own as bench "cases", and the host decodes
# its OUT record against the trimmed reference span of 4 us. Every result is kept
# in build/cases/summary.txt, failures too, and the target fails if any case's run
# or decoding does. A case's run is redone only when its .sim file is removed or the
# deck changes, so the decoding can be repeated on its own.
.PHONY: review-cases

CASES_DIR := build/cases
CASES_CONFIG := $(CASES_DIR)/cases.toml
CASES_JOBS ?= 3
TRIMMED_SPAN_US ?= 4

# name:case:rth_ratio, the longest runs first
REVIEW_CASES := open_thermistor:3:0.55 open_reference:4:0.55 stall:7:0.55 m10:0:10 \
  base:0:0.55 m3:0:3 filter_thermistor:1:0.55 short_thermistor:5:0.55 \
  short_reference:6:0.55 filter_pins:2:0.55
CASE_NAMES := $(foreach entry,$(REVIEW_CASES),$(firstword $(subst :, ,$(entry))))
.SECONDARY: $(CASE_NAMES:%=$(CASES_DIR)/%.sim)
case_field = $(word $(2),$(subst :, ,$(filter $(1):%,$(REVIEW_CASES))))

review-cases: $(VVP) $(CASES_CONFIG)
	@$(MAKE) --no-print-directory -j $(CASES_JOBS) $(CASE_NAMES:%=$(CASES_DIR)/%.txt)
	@for name in $(CASE_NAMES); do echo "== $$name"; cat $(CASES_DIR)/$$name.txt; done \
	  > $(CASES_DIR)/summary.txt
	@cat $(CASES_DIR)/summary.txt
	@! grep -qE 'exit [1-9]|^no ' $(CASES_DIR)/summary.txt

$(CASES_CONFIG):
	mkdir -p $(dir $@)
	printf '%s\n' 'include = "signoff/igualperiod.toml"' '' '[[bench]]' 'name = "cases"' \
	  'deck = "benches/cases.sp"' 'may_fail = ["te", "lv", "tc", "tr", "ts", "tw"]' \
	  'minutes = 240' > $@

$(CASES_DIR)/%.sim: benches/cases.sp | $(CASES_CONFIG)
	$(SIGNOFF) sim $(CASES_CONFIG) cases --corner $(CORNER) --samples 0 \
	  --at case=$(call case_field,$*,2) --at rth_ratio=$(call case_field,$*,3) \
	  --out $(CASES_DIR)/$* > $(CASES_DIR)/$*.log 2>&1; \
	  echo "case $(call case_field,$*,2), rth_ratio $(call case_field,$*,3), $(CORNER): signoff exit $$?" > $@

$(CASES_DIR)/%.txt: $(CASES_DIR)/%.sim igualperiod/host.py
	@{ cat $<; \
	  run=$$(find $(CASES_DIR)/$* -name run.sp | head -n 1); \
	  if [ -z "$$run" ]; then echo "no run folder"; exit 0; fi; \
	  folder=$$(dirname $$run); \
	  grep -E '^(out_edges|restarts) = ' $$folder/run.log || echo "no edge counts in the run's log"; \
	  $(PYTHON) -m igualperiod.host --run $$folder --packets 16 \
	    --trimmed-span-us $(TRIMMED_SPAN_US) 2>&1; \
	  echo "host exit $$?"; } > $@

# MODEL SWEEPS
# Long model records, outside CI: linearity over M = 0 to 3, mains rejection at 50 and
# 60 Hz and resolution against the phase time, from the parameters that the model bench
# takes at one corner (make model-sweeps CORNER=tt). Every result goes to build/model/,
# failures too, and the target fails if any point does. The bench's own row verdict is
# kept in bench.txt and does not stop the sweeps.
MODEL_OUT := build/model

.PHONY: model-sweeps
model-sweeps: build
	@rm -rf $(MODEL_OUT); mkdir -p $(MODEL_OUT); \
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_OUT)/bench \
	  > $(MODEL_OUT)/bench.txt 2>&1; \
	grep -E '^(model |row )' $(MODEL_OUT)/bench.txt; \
	params=$$(find $(MODEL_OUT)/bench -name model_parameters.txt | head -n 1); \
	if [ -z "$$params" ]; then \
	  cat $(MODEL_OUT)/bench.txt; echo "the model bench wrote no parameter file"; exit 1; \
	fi; \
	$(PYTHON) -m igualperiod.modelbench sweeps $$params $(MODEL_OUT)

# FLOW
# The sequencer through the stock OpenROAD flow in build/flow, then its route
# violations and slacks at the slow and fast corners.
.PHONY: flow

flow:
	flow/run.sh
