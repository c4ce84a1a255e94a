# divided-cycle count of the divider bench and the loop

ALL += build/bin/countcheck
TESTS += build/tests/test_count build/tests/test_count_chain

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

# logic of the 2/3 chain: start-up at 16 and the window in which P may change
build/tests/test_count_chain: tests/test_count_chain.cpp tests/check.hpp
	@mkdir -p $(@D)
	$(CXX) $(COUNT_FLAGS) -Itests -o $@ tests/test_count_chain.cpp

# ratio program of the divider bench, for d_cosim
ALL += build/benches/vl/divider_seq.so
