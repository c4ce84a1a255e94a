# modulator reference, its tests and the d_cosim image

ALL += build/benches/loop_mash.vvp
TESTS += build/tests/test_mash build/tests/test_mash_rtl

MASH_RTL := rtl/haifrac_mash.sv
MASH_MODEL := model/mash.cpp model/mash.hpp
MASH_CXXFLAGS := -std=c++20 -O2 -Wall -Wextra
MASH_NARROW := build/verilator/mash_narrow/Vhaifrac_mash_narrow__ALL.a

build/tests/test_mash: tests/test_mash.cpp tests/check.hpp $(MASH_MODEL)
	@mkdir -p $(@D)
	$(CXX) $(MASH_CXXFLAGS) -o $@ tests/test_mash.cpp model/mash.cpp

# the 6-bit instance is a second verilated model, linked into the same test
$(MASH_NARROW): $(MASH_RTL)
	@mkdir -p build/verilator
	verilator --cc --build -j 0 -Wall --top-module haifrac_mash -GWIDTH=6 --prefix Vhaifrac_mash_narrow \
	    -Mdir build/verilator/mash_narrow -CFLAGS "-std=c++20 -O2" $(MASH_RTL)

build/tests/test_mash_rtl: tests/test_mash_rtl.cpp tests/check.hpp $(MASH_MODEL) $(MASH_RTL) $(MASH_NARROW)
	@mkdir -p $(@D) build/verilator
	verilator --cc --exe --build -j 0 -Wall --top-module haifrac_mash -Mdir build/verilator/mash \
	    -o $(CURDIR)/$@ -CFLAGS "-std=c++20 -O2 -I$(CURDIR)/build/verilator/mash_narrow" \
	    $(MASH_RTL) tests/test_mash_rtl.cpp model/mash.cpp $(CURDIR)/$(MASH_NARROW)

build/benches/loop_mash.vvp: benches/loop_mash.sv $(MASH_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s loop_mash -o $@ benches/loop_mash.sv $(MASH_RTL)

# period of the rtl at 9 bits for several words, about 100 s, so it stays out of make unit.
# Public access to the stage arrays makes Verilator see the stage chain as one loop (UNOPTFLAT).
MASH_NINE := build/verilator/mash_nine

build/tests/test_mash_period: tests/test_mash_period.cpp tests/check.hpp $(MASH_RTL)
	@mkdir -p $(@D)
	verilator --cc --exe --build -j 2 -Wall -Wno-UNOPTFLAT --public-flat-rw --top-module haifrac_mash -GWIDTH=9 \
	    --prefix Vhaifrac_mash_nine -Mdir $(MASH_NINE) -o $(CURDIR)/$@ -CFLAGS "-std=c++20 -O2 -I$(CURDIR)/tests" \
	    $(MASH_RTL) tests/test_mash_period.cpp

.PHONY: mash-period
mash-period: build/tests/test_mash_period
	build/tests/test_mash_period
