CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
IVERILOG ?= iverilog
SIGNOFF ?= signoff
# parallel jobs of the build that make test starts with
JOBS ?= $(shell nproc)
# corner of the single-corner targets
CORNER ?= tt

.PHONY: all setup unit test loop loop-split loop-behavioural signoff clean

.DEFAULT_GOAL := all

# each mk/*.mk adds its own programs to ALL and its tests to TESTS
ALL = build/benches/loop_behavioural.vvp build/benches/vl/loop_mash.so build/benches/vl/loop_swap.so
TESTS =

include $(sort $(wildcard mk/*.mk))

all: $(ALL) $(TESTS)

build/benches/loop_behavioural.vvp: benches/loop_behavioural.sv benches/loop_counter.sv rtl/haifrac_mash.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s loop_behavioural -o $@ $^

# Verilated modulator for d_cosim in the transistor loops. The Icarus shim stops with a time
# reversal error when ngspice rejects an analog step after an input edge, so these use Verilator.
# vlnggen names its output after the first .v file, hence the link.
build/benches/vl/%.so: benches/%.sv rtl/haifrac_mash.sv
	@mkdir -p $(@D)
	cd $(@D) && ln -sf ../../../benches/$*.sv $*.v && rm -rf $*_obj_dir && \
	    ngspice vlnggen -- -sv --top-module $* $*.v $(addprefix ../../../,$(filter-out benches/$*.sv,$^)) > $*.log 2>&1 \
	    || { cat $*.log; exit 1; }
	@test -f $@ || { cat $(@D)/$*.log; echo "error: vlnggen made no $@"; exit 1; }

build/benches/vl/loop_swap.so: benches/loop_counter.sv

# the tools that the benches and tests use
setup:
	@bash scripts/setup.sh

unit: all
	@status=0; for test in $(TESTS); do $$test || status=1; done; bash scripts/test_cpu.sh || status=1; exit $$status

# transistor loop at typical
loop: setup all
	$(SIGNOFF) sim signoff/haifrac.toml loop --corner tt

# the split run in place of the whole one, outside CI
loop-split: setup all
	LOOP_RUN=split $(SIGNOFF) sim signoff/haifrac.toml loop --corner $(CORNER)

loop-behavioural: setup all
	benches/loop_behavioural.sh build/loop_behavioural

# The drawn ring runs beside the whole synthesizer, and its report is printed first, so that the
# last line is the synthesizer's verdict. The synthesizer takes 18 jobs on eight cores, so that the
# benches of the locked rows at three corners (vco, supply, loop, model and logic) and most of the
# settle bench's nine corners and temperatures start together: a bench that waits for a band table
# holds its job without using a core, and the long benches that nothing waits for run at a lower
# priority. At each corner the first bench to ask makes the band table, and the others wait for it
# and copy it.
signoff: all
	@status=0; mkdir -p build; \
	$(SIGNOFF) run signoff/ring.toml > build/signoff_ring.out 2>&1 & ring=$$!; \
	$(SIGNOFF) run -j 18 signoff/haifrac.toml > build/signoff_haifrac.out 2>&1 & synthesizer=$$!; \
	wait $$ring || status=1; \
	cat build/signoff_ring.out; \
	wait $$synthesizer || status=1; \
	cat build/signoff_haifrac.out; \
	exit $$status

test: setup
	$(MAKE) -j$(JOBS) all
	$(MAKE) unit
	$(MAKE) signoff

clean:
	rm -rf build
