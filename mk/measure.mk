# measurement tools of the loop bench

MEASURE_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imodel
MEASURE_SOURCES = model/waveform.cpp model/lockmeasure.cpp
MEASURE_HEADERS = model/waveform.hpp model/lockmeasure.hpp

build/bin/loopmeasure: model/loopmeasure.cpp model/cli.hpp $(MEASURE_SOURCES) $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ model/loopmeasure.cpp $(MEASURE_SOURCES)

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_lockmeasure: tests/test_lockmeasure.cpp tests/check.hpp $(MEASURE_SOURCES) $(MEASURE_HEADERS) build/bin/loopmeasure
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -Itests -DLOOPMEASURE='"$(abspath build/bin/loopmeasure)"' -o $@ tests/test_lockmeasure.cpp $(MEASURE_SOURCES)

# divided-clock phase before release, for the loop benches
build/bin/phasealign: model/phasealign.cpp model/cli.hpp model/edgephase.cpp model/edgephase.hpp model/waveform.cpp model/waveform.hpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ model/phasealign.cpp model/edgephase.cpp model/waveform.cpp

build/tests/test_edgephase: tests/test_edgephase.cpp tests/check.hpp model/edgephase.cpp model/edgephase.hpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -Itests -o $@ tests/test_edgephase.cpp model/edgephase.cpp
