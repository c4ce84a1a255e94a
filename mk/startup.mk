# start-up bench tool and its test

ALL += build/bin/startsettle
TESTS += build/tests/test_startsettle

build/bin/startsettle: measure/startsettle.cpp measure/cli.hpp measure/waveform.cpp measure/waveform.hpp
	@mkdir -p $(@D)
	$(CXX) $(VCO_FLAGS) -o $@ measure/startsettle.cpp measure/waveform.cpp

build/tests/test_startsettle: tests/test_startsettle.cpp tests/check.hpp build/bin/startsettle
	@mkdir -p $(@D)
	$(CXX) $(VCO_FLAGS) -Itests -DSTARTSETTLE='"$(abspath build/bin/startsettle)"' -o $@ tests/test_startsettle.cpp
