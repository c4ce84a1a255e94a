# temperature hold of the oscillator bench and its test

ALL += build/bin/vcohold
TESTS += build/tests/test_vco_hold

HOLD_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imeasure
HOLD_SOURCES = measure/temphold.cpp measure/vcotable.cpp
HOLD_HEADERS = measure/temphold.hpp measure/vcotable.hpp

build/bin/vcohold: measure/vcohold.cpp measure/cli.hpp $(HOLD_SOURCES) $(HOLD_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(HOLD_FLAGS) -o $@ measure/vcohold.cpp $(HOLD_SOURCES)

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_vco_hold: tests/test_vco_hold.cpp tests/check.hpp $(HOLD_SOURCES) $(HOLD_HEADERS) build/bin/vcohold
	@mkdir -p $(@D)
	$(CXX) $(HOLD_FLAGS) -Itests -DVCOHOLD='"$(abspath build/bin/vcohold)"' -o $@ tests/test_vco_hold.cpp $(HOLD_SOURCES)
