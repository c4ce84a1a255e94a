#include "check.hpp"

#include "haifrac.h"

#include <cstdint>
#include <limits>
#include <string>
#include <vector>

using check::expect;

namespace {

// A register block that answers a start with lock or the calibration error after a set time, in
// whole microseconds of wait. It keeps every access so that the order of writes can be checked.
struct ScriptedBlock {
    std::uint32_t registers[8] = {0, 16, 0, 8, 4, 3, 0, 0};
    std::vector<std::pair<unsigned, std::uint32_t>> writes;
    int reads = 0;
    int waits = 0;
    unsigned now_us = 0;
    unsigned started_us = 0;
    bool started = false;
    long lock_after_us = -1;
    long error_after_us = -1;
    unsigned band = 5;
    bool word_error_stuck = false;

    void write(unsigned address, std::uint32_t value) {
        writes.push_back({address, value});
        if (address == HAIFRAC_STATUS) {
            registers[HAIFRAC_STATUS] &= ~(value & (HAIFRAC_STATUS_LOST_LOCK | HAIFRAC_STATUS_CAL_ERROR |
                                                    HAIFRAC_STATUS_WORD_ERROR));
        } else if (address == HAIFRAC_FRAC && value >= HAIFRAC_MODULUS) {
            registers[HAIFRAC_STATUS] |= HAIFRAC_STATUS_WORD_ERROR;
        } else if (address == HAIFRAC_CTRL && (value & HAIFRAC_CTRL_START)) {
            registers[HAIFRAC_STATUS] &= ~(HAIFRAC_STATUS_LOCK | HAIFRAC_STATUS_LOST_LOCK |
                                           HAIFRAC_STATUS_CAL_DONE | HAIFRAC_STATUS_CAL_ERROR);
            registers[HAIFRAC_CTRL] = value & ~HAIFRAC_CTRL_START;
            started = true;
            started_us = now_us;
        } else if (address < 6) {
            registers[address] = value;
        }
        if (word_error_stuck)
            registers[HAIFRAC_STATUS] |= HAIFRAC_STATUS_WORD_ERROR;
    }

    std::uint32_t read(unsigned address) {
        ++reads;
        return registers[address];
    }

    void wait(unsigned microseconds) {
        ++waits;
        now_us += microseconds;
        if (!started)
            return;
        long since = static_cast<long>(now_us - started_us);
        if (error_after_us >= 0 && since >= error_after_us)
            registers[HAIFRAC_STATUS] |= HAIFRAC_STATUS_CAL_ERROR;
        if (lock_after_us >= 0 && since >= lock_after_us)
            registers[HAIFRAC_STATUS] |= HAIFRAC_STATUS_LOCK | HAIFRAC_STATUS_CAL_DONE | (band << 8);
    }
};

void write_block(void *context, unsigned address, std::uint32_t value) {
    static_cast<ScriptedBlock *>(context)->write(address, value);
}

std::uint32_t read_block(void *context, unsigned address) {
    return static_cast<ScriptedBlock *>(context)->read(address);
}

void wait_block(void *context, unsigned microseconds) {
    static_cast<ScriptedBlock *>(context)->wait(microseconds);
}

haifrac_port port_of(ScriptedBlock &block) {
    return haifrac_port{&block, write_block, read_block, wait_block};
}

int set(ScriptedBlock &block, double target_hz, haifrac_outcome &outcome) {
    haifrac_port port = port_of(block);
    return haifrac_set_frequency(&port, target_hz, &outcome);
}

}  // namespace

int main() {
    // lock at 819.2 MHz
    {
        ScriptedBlock block;
        block.lock_after_us = 17;
        haifrac_outcome outcome{};
        int result = set(block, 819.2e6, outcome);
        expect(result == HAIFRAC_OK, "lock: result " + std::to_string(result));
        const std::vector<std::pair<unsigned, std::uint32_t>> order = {
            {HAIFRAC_STATUS, HAIFRAC_STATUS_WORD_ERROR},
            {HAIFRAC_NINT, 16},
            {HAIFRAC_FRAC, 402652},
            {HAIFRAC_CTRL, HAIFRAC_CTRL_ENABLE | HAIFRAC_CTRL_MODULATOR},
            {HAIFRAC_CTRL, HAIFRAC_CTRL_ENABLE | HAIFRAC_CTRL_MODULATOR | HAIFRAC_CTRL_START}};
        expect(block.writes == order, "lock: writes in order, no manual band");
        expect(outcome.waited_us == 17 && block.waits == 17, "lock: waited 17 us");
        expect(outcome.band == 5, "lock: band read from STATUS");
        expect(outcome.word.nint == 16 && outcome.word.frac == 402652, "lock: word in the outcome");
        check::near(outcome.frequency_hz, 819199998.4741167, 1e-4, "lock: word frequency in the outcome");
    }

    // lock already there when polling starts
    {
        ScriptedBlock block;
        block.lock_after_us = 4;
        haifrac_outcome outcome{};
        block.registers[HAIFRAC_STATUS] = HAIFRAC_STATUS_LOCK;
        int result = set(block, 819.2e6, outcome);
        expect(result == HAIFRAC_OK && block.waits == 4,
               "a lock left from before is cleared by the start and not taken as lock: waits " +
                   std::to_string(block.waits));
    }

    // calibration error
    {
        ScriptedBlock block;
        block.error_after_us = 12;
        haifrac_outcome outcome{};
        int result = set(block, 1.25e9, outcome);
        expect(result == HAIFRAC_CALIBRATION_ERROR, "error: result " + std::to_string(result));
        expect(outcome.waited_us == 12, "error: returned at the flag, 12 us");
        expect(outcome.status & HAIFRAC_STATUS_CAL_ERROR, "error: STATUS in the outcome");
        expect(outcome.word.nint == 25 && outcome.word.frac == 0, "error: 1.25 GHz word written");
    }

    // error beats lock when both are up
    {
        ScriptedBlock block;
        block.error_after_us = 9;
        block.lock_after_us = 9;
        haifrac_outcome outcome{};
        expect(set(block, 819.2e6, outcome) == HAIFRAC_CALIBRATION_ERROR, "error and lock: error");
    }

    // time-out
    {
        ScriptedBlock block;
        haifrac_outcome outcome{};
        int result = set(block, 819.2e6, outcome);
        expect(result == HAIFRAC_LOCK_TIMEOUT, "silent block: result " + std::to_string(result));
        expect(outcome.waited_us == HAIFRAC_LOCK_TIMEOUT_US && block.now_us == 50,
               "silent block: gives up after 50 us of waiting");
        ScriptedBlock late;
        late.lock_after_us = 50;
        expect(set(late, 819.2e6, outcome) == HAIFRAC_OK, "lock at exactly 50 us is seen");
        ScriptedBlock later;
        later.lock_after_us = 51;
        expect(set(later, 819.2e6, outcome) == HAIFRAC_LOCK_TIMEOUT, "lock at 51 us is too late");
    }

    // out of range but locked
    {
        ScriptedBlock block;
        block.lock_after_us = 18;
        haifrac_outcome outcome{};
        int result = set(block, 1.0e9, outcome);
        expect(result == HAIFRAC_OUTSIDE_RANGE, "1 GHz locked: warning " + std::to_string(result));
        expect(block.writes.size() == 5, "1 GHz locked: calibration was started");
    }

    // refused targets touch nothing
    {
        const double targets[] = {0.0, -819.2e6, 1.35e9, 549e6, std::numeric_limits<double>::infinity()};
        const int results[] = {HAIFRAC_BAD_TARGET, HAIFRAC_BAD_TARGET, HAIFRAC_BAD_RATIO,
                               HAIFRAC_BAD_RATIO, HAIFRAC_BAD_TARGET};
        for (int i = 0; i < 5; ++i) {
            ScriptedBlock block;
            block.lock_after_us = 1;
            haifrac_outcome outcome{};
            int result = set(block, targets[i], outcome);
            expect(result == results[i] && block.writes.empty() && block.reads == 0 && block.waits == 0,
                   "refused target " + std::to_string(targets[i]) + ": no access, result " +
                       std::to_string(result));
        }
    }

    // word error
    {
        ScriptedBlock block;
        block.lock_after_us = 5;
        block.registers[HAIFRAC_STATUS] = HAIFRAC_STATUS_WORD_ERROR;
        haifrac_outcome outcome{};
        expect(set(block, 819.2e6, outcome) == HAIFRAC_OK, "an old word error is cleared first");

        ScriptedBlock stuck;
        stuck.lock_after_us = 5;
        stuck.word_error_stuck = true;
        int result = set(stuck, 819.2e6, outcome);
        expect(result == HAIFRAC_WORD_REFUSED, "word error after FRAC: result " + std::to_string(result));
        expect(stuck.writes.size() == 3, "word error after FRAC: no calibration started");
    }

    // port
    {
        ScriptedBlock block;
        haifrac_port port = port_of(block);
        port.wait_us = nullptr;
        haifrac_outcome outcome{};
        expect(haifrac_set_frequency(&port, 819.2e6, &outcome) == HAIFRAC_BAD_PORT, "port without wait");
        expect(haifrac_set_frequency(nullptr, 819.2e6, &outcome) == HAIFRAC_BAD_PORT, "no port");
        expect(block.writes.empty(), "incomplete port: no access");
        port = port_of(block);
        block.lock_after_us = 3;
        expect(haifrac_set_frequency(&port, 819.2e6, nullptr) == HAIFRAC_OK, "no outcome asked for");
    }

    return check::summary("test_sw_sequence");
}
