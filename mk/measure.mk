# measurement tools of the loop bench

ALL += build/bin/loopmeasure build/bin/phasealign
TESTS += build/tests/test_lockmeasure build/tests/test_edgephase build/tests/test_loopfigures

MEASURE_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imeasure
MEASURE_SOURCES = measure/waveform.cpp measure/lockmeasure.cpp
MEASURE_HEADERS = measure/waveform.hpp measure/lockmeasure.hpp

build/bin/loopmeasure: measure/loopmeasure.cpp measure/cli.hpp $(MEASURE_SOURCES) $(MEASURE_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ measure/loopmeasure.cpp $(MEASURE_SOURCES)

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_lockmeasure: tests/test_lockmeasure.cpp tests/check.hpp $(MEASURE_SOURCES) $(MEASURE_HEADERS) build/bin/loopmeasure
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -Itests -DLOOPMEASURE='"$(abspath build/bin/loopmeasure)"' -o $@ tests/test_lockmeasure.cpp $(MEASURE_SOURCES)

# divided-clock phase before release, for the loop benches
build/bin/phasealign: measure/phasealign.cpp measure/cli.hpp measure/edgephase.cpp measure/edgephase.hpp measure/waveform.cpp measure/waveform.hpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -o $@ measure/phasealign.cpp measure/edgephase.cpp measure/waveform.cpp

build/tests/test_edgephase: tests/test_edgephase.cpp tests/check.hpp measure/edgephase.cpp measure/edgephase.hpp
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -Itests -o $@ tests/test_edgephase.cpp measure/edgephase.cpp

# output error, phase residual and its slope, settled vctrl and the files for the model, under the lock word's own modulator pattern
build/tests/test_loopfigures: tests/test_loopfigures.cpp tests/check.hpp model/mash.cpp model/mash.hpp $(MEASURE_SOURCES) $(MEASURE_HEADERS) build/bin/loopmeasure
	@mkdir -p $(@D)
	$(CXX) $(MEASURE_FLAGS) -std=c++20 -Itests -DLOOPMEASURE='"$(abspath build/bin/loopmeasure)"' -o $@ tests/test_loopfigures.cpp model/mash.cpp $(MEASURE_SOURCES)
