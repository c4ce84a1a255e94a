#pragma once

#include <array>
#include <vector>

namespace measure {

struct CountSettings {
    double vdd = 0.0;
    double from = 0.0;
};

// a divided cycle whose count differs; commanded is -1 where P was between levels
struct Miscount {
    double start = 0.0;
    double stop = 0.0;
    int edges = 0;
    int commanded = 0;
    bool open = false;
};

// p_settle: the latest P crossing after the CKINT edge that the retimer samples, worst cycle
struct CountFigures {
    int counted_cycles = 0;
    int count_errors = 0;
    bool p_moved = false;
    double p_settle = 0.0;
    std::vector<Miscount> miscounts;
};

// p holds p0 to p4, least significant first
CountFigures count_cycles(const std::vector<double> &time, const std::vector<double> &ckint,
                          const std::vector<double> &ckdiv, const std::array<const std::vector<double> *, 5> &p,
                          const CountSettings &settings);

}  // namespace measure
