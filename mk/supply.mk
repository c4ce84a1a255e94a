# supply bench tool and its test

ALL += build/bin/supplyjitter
TESTS += build/tests/test_supplyjitter

SUPPLY_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imeasure
SUPPLY_SOURCES = measure/ripple.cpp measure/waveform.cpp
SUPPLY_HEADERS = measure/ripple.hpp measure/waveform.hpp measure/cli.hpp

build/bin/supplyjitter: measure/supplyjitter.cpp $(SUPPLY_SOURCES) $(SUPPLY_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -o $@ measure/supplyjitter.cpp $(SUPPLY_SOURCES)

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_supplyjitter: tests/test_supplyjitter.cpp tests/check.hpp $(SUPPLY_SOURCES) $(SUPPLY_HEADERS) build/bin/supplyjitter
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -Itests -DSUPPLYJITTER='"$(abspath build/bin/supplyjitter)"' \
	    -DCASES='"$(abspath tests/cases)"' -o $@ tests/test_supplyjitter.cpp $(SUPPLY_SOURCES)

# the loop model's sensitivity, run through the model's tool
TESTS += build/tests/test_sensitivity

build/tests/test_sensitivity: tests/test_sensitivity.cpp tests/check.hpp build/bin/haifracmodel
	@mkdir -p $(@D)
	$(CXX) $(SUPPLY_FLAGS) -Itests -DHAIFRACMODEL='"$(abspath build/bin/haifracmodel)"' \
	    -DCASES='"$(abspath tests/cases)"' -o $@ tests/test_sensitivity.cpp
