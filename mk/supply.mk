# supply bench tool and its test

ALL += build/bin/supplyjitter
TESTS += build/tests/test_supplyjitter build/tests/test_supplycases

SUPPLY_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imeasure
SUPPLY_SOURCES = measure/ripple.cpp measure/waveform.cpp measure/supplycases.cpp measure/vcotable.cpp
SUPPLY_HEADERS = measure/ripple.hpp measure/waveform.hpp measure/cli.hpp measure/supplycases.hpp measure/vcotable.hpp

build/bin/supplyjitter: measure/supplyjitter.cpp $(SUPPLY_SOURCES) $(SUPPLY_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -o $@ measure/supplyjitter.cpp $(SUPPLY_SOURCES)

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_supplyjitter: tests/test_supplyjitter.cpp tests/check.hpp $(SUPPLY_SOURCES) $(SUPPLY_HEADERS) build/bin/supplyjitter
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -Itests -DSUPPLYJITTER='"$(abspath build/bin/supplyjitter)"' \
	    -DCASES='"$(abspath tests/cases)"' -o $@ tests/test_supplyjitter.cpp $(SUPPLY_SOURCES)

build/tests/test_supplycases: tests/test_supplycases.cpp tests/check.hpp $(SUPPLY_SOURCES) $(SUPPLY_HEADERS) build/bin/supplyjitter
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -Itests -DSUPPLYJITTER='"$(abspath build/bin/supplyjitter)"' \
	    -DCASES='"$(abspath tests/cases)"' -o $@ tests/test_supplycases.cpp $(SUPPLY_SOURCES)

# the loop model's sensitivity, run through the model's tool
TESTS += build/tests/test_sensitivity

build/tests/test_sensitivity: tests/test_sensitivity.cpp tests/check.hpp build/bin/haifracmodel
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -Itests -DHAIFRACMODEL='"$(abspath build/bin/haifracmodel)"' \
	    -DCASES='"$(abspath tests/cases)"' -o $@ tests/test_sensitivity.cpp

# Every band that reaches into the targets at one corner, outside CI. Each corner's run is kept under
# build/supply_sweep, and the document is made again from every corner found there, whether the
# run met the row or not.
.PHONY: supply-sweep
supply-sweep: setup all
	@mkdir -p build/supply_sweep
	@git describe --always --dirty > build/supply_sweep/$(CORNER).commit
	@status=0; SUPPLY_RUN=sweep $(SIGNOFF) sim signoff/haifrac.toml supply --corner $(CORNER) \
	    --out build/supply_sweep/$(CORNER) > build/supply_sweep/$(CORNER).out 2>&1 || status=$$?; \
	cat build/supply_sweep/$(CORNER).out; \
	bash scripts/supply_sweep.sh build/supply_sweep doc/supply_sweep.md || status=1; \
	exit $$status
