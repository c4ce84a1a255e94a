#include "check.hpp"

#include "haifrac.h"
#include "loop_model.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

using check::expect;

namespace {

void write_loop(void *context, unsigned address, std::uint32_t value) {
    static_cast<haifrac::Loop *>(context)->write_register(address, value);
}

std::uint32_t read_loop(void *context, unsigned address) {
    return static_cast<haifrac::Loop *>(context)->read_register(address);
}

void wait_loop(void *context, unsigned microseconds) {
    static_cast<haifrac::Loop *>(context)->run_for(microseconds * 1e-6);
}

haifrac_port port_of(haifrac::Loop &loop) {
    return haifrac_port{&loop, write_loop, read_loop, wait_loop};
}

struct LockCase {
    const char *name;
    double target_hz;
    int result;
    unsigned nint;
    std::uint32_t frac;
};

void lock_case(const haifrac::Parameters &parameters, const haifrac::StartupTrace &startup, const LockCase &item) {
    const std::string name = item.name;
    haifrac::Loop loop(parameters);
    loop.set_startup(startup);
    loop.run_for(1e-6);
    haifrac_port port = port_of(loop);
    haifrac_outcome outcome{};
    double start = loop.now();

    int result = haifrac_set_frequency(&port, item.target_hz, &outcome);
    double lock_seen = loop.now() - start;
    expect(result == item.result, name + ": " + haifrac_result_text(result));
    std::printf("%s: result %d, band %u, lock seen %.2f us after start, flag rose %.2f us after start\n",
                item.name, result, outcome.band, lock_seen * 1e6, (loop.lock_rise_s() - start) * 1e6);
    expect(loop.read_register(HAIFRAC_NINT) == item.nint && loop.read_register(HAIFRAC_FRAC) == item.frac,
           name + ": NINT and FRAC hold the word");
    expect(outcome.band == loop.band(), name + ": STATUS band is the band in use");

    // mean output frequency over 10 us after lock
    double cycles = loop.output_cycles(), time = loop.now();
    loop.run_for(10e-6);
    double frequency = (loop.output_cycles() - cycles) / (loop.now() - time);
    double error_ppm = (frequency / item.target_hz - 1.0) * 1e6;
    std::printf("%s: output %.1f Hz over the 10 us after lock, %.3f ppm from the target\n", item.name,
                frequency, error_ppm);
    expect(std::isfinite(error_ppm) && std::fabs(error_ppm) <= 100.0,
           name + ": output within 100 ppm over 10 us");

    std::uint32_t status = loop.read_register(HAIFRAC_STATUS);
    expect((status & HAIFRAC_STATUS_LOCK) && !(status & HAIFRAC_STATUS_LOST_LOCK) &&
               !(status & HAIFRAC_STATUS_CAL_ERROR),
           name + ": still locked 10 us on, no lost lock, no error");
}

void error_at_1250(const haifrac::Parameters &parameters, const haifrac::StartupTrace &startup) {
    haifrac::Loop loop(parameters);
    loop.set_startup(startup);
    loop.run_for(1e-6);
    haifrac_port port = port_of(loop);
    haifrac_outcome outcome{};
    double start = loop.now();

    int result = haifrac_set_frequency(&port, 1.25e9, &outcome);
    std::printf("1.25 GHz: result %d, band %u, returned %.2f us after start, STATUS 0x%03x\n", result,
                outcome.band, (loop.now() - start) * 1e6, static_cast<unsigned>(outcome.status));
    expect(result == HAIFRAC_CALIBRATION_ERROR, std::string("1.25 GHz: ") + haifrac_result_text(result));
    expect(outcome.status & HAIFRAC_STATUS_CAL_ERROR, "1.25 GHz: calibration error flag in STATUS");
    expect(!(outcome.status & HAIFRAC_STATUS_LOCK), "1.25 GHz: no lock");
    expect(outcome.waited_us < HAIFRAC_LOCK_TIMEOUT_US, "1.25 GHz: the flag came before the time-out");
    expect(outcome.word.nint == 25 && outcome.word.frac == 0, "1.25 GHz: word 25 + 0");
}

// A ring that starts after the search's first count has opened can end the search in a wrong
// band. The bring-up may then return the calibration error, but never success off frequency.
void late_ring(const haifrac::Parameters &parameters, const haifrac::StartupTrace &late, double target_hz) {
    char label[40];
    std::snprintf(label, sizeof label, "%.1f MHz, late ring", target_hz * 1e-6);
    const std::string name = label;
    haifrac::Loop loop(parameters);
    loop.set_startup(late);
    loop.run_for(1e-6);
    haifrac_port port = port_of(loop);
    haifrac_outcome outcome{};
    double start = loop.now();

    int result = haifrac_set_frequency(&port, target_hz, &outcome);
    double returned = loop.now() - start;
    double cycles = loop.output_cycles(), time = loop.now();
    loop.run_for(10e-6);
    double error_ppm = ((loop.output_cycles() - cycles) / (loop.now() - time) / target_hz - 1.0) * 1e6;
    std::printf("%s: result %d (%s), band %u, returned %.2f us after start, output %.1f ppm from the target\n",
                name.c_str(), result, haifrac_result_text(result), outcome.band, returned * 1e6, error_ppm);
    expect(result == HAIFRAC_OK || result == HAIFRAC_CALIBRATION_ERROR, name + ": lock or the calibration error");
    if (result == HAIFRAC_OK)
        expect(std::isfinite(error_ppm) && std::fabs(error_ppm) <= 100.0, name + ": success only within 100 ppm");
}

template <typename Case>
void run_case(const char *name, Case test, const haifrac::Parameters &parameters) {
    try {
        test(parameters);
    } catch (const std::exception &failure) {
        expect(false, std::string(name) + ": " + failure.what());
    }
}

}  // namespace

int main(int argc, char **argv) {
    const std::string path = argc > 1 ? argv[1] : BRINGUP_PARAMETERS;
    const std::string cases = BRINGUP_CASES;
    haifrac::Parameters parameters;
    haifrac::StartupTrace chip, late;
    try {
        parameters = haifrac::Parameters::read(path);
        chip = haifrac::StartupTrace::read(cases + "/startup_chip.txt");
        late = haifrac::StartupTrace::read(cases + "/startup_late.txt");
    } catch (const std::exception &failure) {
        expect(false, "inputs: " + std::string(failure.what()));
        return check::summary("test_bringup_model");
    }

    // 1.1 GHz is outside the specified range but inside band 0 of the made-up table
    const LockCase locks[] = {{"819.2 MHz", 819.2e6, HAIFRAC_OK, 16, 402652},
                              {"640 MHz", 640e6, HAIFRAC_OK, 12, 838858},
                              {"960 MHz", 960e6, HAIFRAC_OK, 19, 209715},
                              {"1.1 GHz", 1.1e9, HAIFRAC_OUTSIDE_RANGE, 22, 0}};
    for (const LockCase &item : locks)
        run_case(item.name, [&](const haifrac::Parameters &values) { lock_case(values, chip, item); }, parameters);
    run_case("1.25 GHz", [&](const haifrac::Parameters &values) { error_at_1250(values, chip); }, parameters);
    for (double target : {640e6, 819.2e6, 960e6})
        run_case("late ring", [&](const haifrac::Parameters &values) { late_ring(values, late, target); }, parameters);
    return check::summary("test_bringup_model");
}
