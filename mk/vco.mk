# oscillator bench tools and their tests

ALL += build/bin/vcoperiods build/bin/vcomeasure
TESTS += build/tests/test_vco build/tests/test_vco_periods

VCO_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imeasure

build/bin/vcoperiods: measure/vcoperiods.cpp measure/cli.hpp measure/waveform.cpp measure/waveform.hpp
	@mkdir -p $(@D)
	$(CXX) $(VCO_FLAGS) -o $@ measure/vcoperiods.cpp measure/waveform.cpp

build/bin/vcomeasure: measure/vcomeasure.cpp measure/cli.hpp measure/vcotable.cpp measure/vcotable.hpp
	@mkdir -p $(@D)
	$(CXX) $(VCO_FLAGS) -o $@ measure/vcomeasure.cpp measure/vcotable.cpp

# the tests run the tools, so these are built first and their paths compiled in
build/tests/test_vco: tests/test_vco.cpp tests/check.hpp measure/vcotable.cpp measure/vcotable.hpp build/bin/vcomeasure
	@mkdir -p $(@D)
	$(CXX) $(VCO_FLAGS) -Itests -DVCOMEASURE='"$(abspath build/bin/vcomeasure)"' -o $@ tests/test_vco.cpp measure/vcotable.cpp

build/tests/test_vco_periods: tests/test_vco_periods.cpp tests/check.hpp build/bin/vcoperiods
	@mkdir -p $(@D)
	$(CXX) $(VCO_FLAGS) -Itests -DVCOPERIODS='"$(abspath build/bin/vcoperiods)"' -o $@ tests/test_vco_periods.cpp
