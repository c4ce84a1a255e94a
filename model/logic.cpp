#include "Vhaifrac_top.h"
#include "logic.hpp"
#include "verilated.h"

namespace haifrac {

struct Logic::Model {
    VerilatedContext context;
    Vhaifrac_top top{&context};
};

Logic::Logic() : model_(std::make_unique<Model>()) {
    auto &top = model_->top;
    top.ref_clk = 0;
    top.ckdiv = 0;
    top.ckq = 0;
    top.reg_write = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.rst_n = 0;
    top.eval();
}

Logic::~Logic() { model_->top.final(); }

void Logic::set_reset(bool asserted) { model_->top.rst_n = !asserted; }
void Logic::set_reference(bool level) { model_->top.ref_clk = level; }
void Logic::set_divided(bool level) { model_->top.ckdiv = level; }
void Logic::set_quarter(bool level) { model_->top.ckq = level; }

void Logic::set_register_port(bool write, unsigned address, std::uint32_t data) {
    model_->top.reg_write = write;
    model_->top.reg_addr = address & 7u;
    model_->top.reg_wdata = data & 0xfffffu;
}

std::uint32_t Logic::read_data(unsigned address) {
    model_->top.reg_addr = address & 7u;
    model_->top.eval();
    return model_->top.reg_rdata;
}

void Logic::evaluate() { model_->top.eval(); }

LogicOutputs Logic::outputs() const {
    const auto &top = model_->top;
    LogicOutputs out;
    out.en = top.en;
    out.preset = top.preset;
    out.pfden = top.pfden;
    out.band = top.band;
    out.p = top.p;
    out.icp = top.icp;
    out.lock = top.lock;
    return out;
}

}  // namespace haifrac
