PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/igualperiod.toml
CORNER ?= tt
RTH ?= 0.55

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
VVP := build/rtl/sequencer.vvp
GDS := build/layout/isrc.gds

.PHONY: all build sim test pytest signoff bench logic startup-cases crossings clean

all: build

# BUILD
# The decks load the sequencer from build/rtl through d_cosim.
build: $(VVP) $(GDS)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $(RTL)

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

doc/isrc_layout.png: $(GDS) layout/plot.py
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT_PYTHON) layout/plot.py $(GDS) $@; \
	  status=$$?; rm -rf $$tmp; exit $$status

# MAIN JOB
# The whole circuit at one corner, three phases in MODE 01, decoded as the host does.
# A run takes several CPU minutes, so the sequencer's phase reports are shown as
# they come, and the packet times and M are printed at the end.
SIM_OUT := build/sim
FIGURES := (t_off_us|t_ref_us|t_x_us|\bm|ratio_error_fs_pct)=[^,]*

sim: build
	@echo "top at $(CORNER), rth_ratio $(RTH): about 25 CPU minutes, phase reports follow"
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
# The design review's start-up variants at one corner, too long for CI:
# make startup-cases CORNER=tt
startup-cases: build
	for variant in 1 2 3 4 5 6; do \
	  $(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER) --at variant=$$variant \
	    --out build/signoff/startup_case_$$variant || exit 1; \
	done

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
