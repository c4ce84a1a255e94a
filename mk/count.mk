# divided-cycle count of the divider bench and the loop

ALL += build/bin/countcheck
TESTS += build/tests/test_count

COUNT_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imeasure
COUNT_SOURCES = measure/count.cpp measure/waveform.cpp
COUNT_HEADERS = measure/count.hpp measure/waveform.hpp measure/cli.hpp

build/bin/countcheck: measure/countcheck.cpp $(COUNT_SOURCES) $(COUNT_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(COUNT_FLAGS) -o $@ measure/countcheck.cpp $(COUNT_SOURCES)

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_count: tests/test_count.cpp tests/check.hpp $(COUNT_SOURCES) $(COUNT_HEADERS) build/bin/countcheck
	@mkdir -p $(@D)
	$(CXX) $(COUNT_FLAGS) -Itests -DCOUNTCHECK='"$(abspath build/bin/countcheck)"' -o $@ tests/test_count.cpp $(COUNT_SOURCES)
