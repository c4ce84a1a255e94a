# event-driven loop model around the Verilated logic, its command-line tool and tests

ALL += build/lib/libhaifracmodel.a build/bin/haifracmodel
TESTS += build/tests/test_model_filter build/tests/test_model_parts build/tests/test_model_agreement build/tests/test_model_figures \
         build/tests/test_model_startup build/tests/test_model_noise

MODEL_FLAGS = -std=c++17 -O2 -Wall -Wextra -Imodel
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)

MODEL_RTL := $(sort $(wildcard rtl/haifrac_*.sv))
MODEL_VL := build/verilator/model_top
MODEL_VL_LIB := $(MODEL_VL)/Vhaifrac_top__ALL.a
MODEL_SOURCES := $(filter-out model/main.cpp model/mash.cpp model/logic.cpp,$(sort $(wildcard model/*.cpp)))
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_OBJECTS := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SOURCES)) build/model/logic.o

# what a program that uses the model links
MODEL_LINK := build/lib/libhaifracmodel.a -pthread

$(MODEL_VL_LIB): $(MODEL_RTL)
	@mkdir -p $(MODEL_VL)
	verilator --cc --build -j 2 -Wno-fatal --top-module haifrac_top --prefix Vhaifrac_top \
	    -Mdir $(MODEL_VL) -CFLAGS "-std=c++17 -O2" $(MODEL_RTL) > $(MODEL_VL).log 2>&1 \
	    || { cat $(MODEL_VL).log; exit 1; }

build/model/logic.o: model/logic.cpp model/logic.hpp $(MODEL_VL_LIB)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -I$(MODEL_VL) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd \
	    -c -o $@ model/logic.cpp

build/model/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -c -o $@ $<

# one archive with the Verilated logic and the Verilator runtime inside
build/lib/libhaifracmodel.a: $(MODEL_OBJECTS) $(MODEL_VL_LIB)
	@mkdir -p $(@D)
	rm -f $@
	{ echo "create $@"; echo "addlib $(MODEL_VL_LIB)"; echo "addlib $(MODEL_VL)/libverilated.a"; \
	  for object in $(MODEL_OBJECTS); do echo "addmod $$object"; done; echo save; echo end; } | ar -M
	ranlib $@

build/bin/haifracmodel: model/main.cpp build/lib/libhaifracmodel.a $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ model/main.cpp $(MODEL_LINK)

build/tests/test_model_%: tests/test_model_%.cpp tests/check.hpp build/lib/libhaifracmodel.a $(MODEL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -Itests -o $@ $< $(MODEL_LINK)

# the start-up test runs the tool, so it is built first and its path compiled in
build/tests/test_model_startup: build/bin/haifracmodel
build/tests/test_model_startup: MODEL_FLAGS += -DHAIFRACMODEL='"$(abspath build/bin/haifracmodel)"'

# the noise test reads its inputs from the cases folder and runs the tool
build/tests/test_model_noise: build/bin/haifracmodel
build/tests/test_model_noise: MODEL_FLAGS += -DCASES='"$(abspath tests/cases)"' -DHAIFRACMODEL='"$(abspath build/bin/haifracmodel)"'
build/tests/test_model_noise: $(wildcard tests/cases/noise_*)

# 1 ms of locked loop with the Verilated logic, CPU time printed
.PHONY: model-benchmark
model-benchmark: build/bin/haifracmodel
	build/bin/haifracmodel benchmark --params tests/cases/model_design.params
