#pragma once

#include <cstdint>
#include <memory>

#include "loop_model.hpp"

namespace haifrac {

struct LogicOutputs {
    bool en = false;
    bool preset = false;
    bool pfden = false;
    unsigned band = 8;
    unsigned p = 16;
    unsigned icp = icp_reset_code;
    bool lock = false;
};

// the Verilated haifrac_top, port for port
class Logic {
public:
    Logic();
    ~Logic();

    void set_reset(bool asserted);
    void set_reference(bool level);
    void set_divided(bool level);
    void set_quarter(bool level);
    void set_register_port(bool write, unsigned address, std::uint32_t data);
    std::uint32_t read_data(unsigned address);

    void evaluate();
    LogicOutputs outputs() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

}  // namespace haifrac
