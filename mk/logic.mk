# logic bench around the model, the Icarus reset test and the lint of the logic

ALL += build/bin/logic_bench build/benches/logic_reset.vvp

LOGIC_RTL := rtl/haifrac_top.sv rtl/haifrac_regs.sv rtl/haifrac_seq.sv rtl/haifrac_band.sv rtl/haifrac_lockdet.sv rtl/haifrac_mash.sv

build/bin/logic_bench: benches/logic_bench.cpp model/mash.cpp model/mash.hpp model/loop_model.hpp build/lib/libhaifracmodel.a
	@mkdir -p $(@D)
	$(CXX) -std=c++20 -O2 -Wall -Wextra -Imodel -o $@ benches/logic_bench.cpp model/mash.cpp build/lib/libhaifracmodel.a -pthread

build/benches/logic_reset.vvp: benches/logic_reset.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s logic_reset -o $@ benches/logic_reset.sv $(LOGIC_RTL)

.PHONY: logic-lint
logic-lint:
	verilator --lint-only -Wall --top-module haifrac_top $(LOGIC_RTL)
