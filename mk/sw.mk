# bring-up code, its word tool and tests

ALL += build/bin/haifracword
TESTS += build/tests/test_sw_word build/tests/test_sw_sequence build/tests/test_sw_cli

SW_CFLAGS := -std=c99 -O2 -Wall -Wextra -pedantic
SW_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Isw -Itests

build/sw/haifrac.o: sw/haifrac.c sw/haifrac.h
	@mkdir -p $(@D)
	$(CC) $(SW_CFLAGS) -c -o $@ sw/haifrac.c

build/bin/haifracword: sw/haifracword.c sw/haifrac.h build/sw/haifrac.o
	@mkdir -p $(@D)
	$(CC) $(SW_CFLAGS) -o $@ sw/haifracword.c build/sw/haifrac.o -lm

build/tests/test_sw_%: tests/test_sw_%.cpp tests/check.hpp sw/haifrac.h build/sw/haifrac.o
	@mkdir -p $(@D)
	$(CXX) $(SW_CXXFLAGS) -o $@ $< build/sw/haifrac.o

# the test runs the tool, so it is built first and its path compiled in
build/tests/test_sw_cli: build/bin/haifracword
build/tests/test_sw_cli: SW_CXXFLAGS += -DHAIFRACWORD='"$(abspath build/bin/haifracword)"'

# bring-up against the loop model, on the logic bench's made-up band table, starting as the chip does
TESTS += build/tests/test_bringup_model
BRINGUP_PARAMETERS := tests/cases/logic.params

build/tests/test_bringup_model: tests/test_bringup_model.cpp tests/check.hpp sw/haifrac.h build/sw/haifrac.o \
                                build/lib/libhaifracmodel.a $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(SW_CXXFLAGS) -Imodel -DBRINGUP_PARAMETERS='"$(abspath $(BRINGUP_PARAMETERS))"' -DBRINGUP_CASES='"$(abspath tests/cases)"' \
	    -o $@ $< build/sw/haifrac.o $(MODEL_LINK)
