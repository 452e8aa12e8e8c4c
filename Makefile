PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/igualperiod.toml
CORNER ?= tt
RTH ?= 0.55

RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
VVP := build/rtl/sequencer.vvp

.PHONY: all build sim test pytest signoff bench logic startup-cases clean

all: build

# BUILD
# The decks load the sequencer from build/rtl through d_cosim.
build: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $(RTL)

# MAIN JOB
# The whole circuit at one corner, three phases in MODE 01, decoded as the host does.
sim: build
	$(SIGNOFF) sim $(CONFIG) top --corner $(CORNER) --at rth_ratio=$(RTH)

# One bench at one corner while designing: make bench BENCH=isrc CORNER=tt
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, whole; the limits files are included by them.
signoff: build
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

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
