#include "check.hpp"

#include <array>
#include <deque>
#include <random>
#include <string>
#include <utility>
#include <vector>

namespace {

// Logic of analog/divider.spice, one step a CKINT rising edge. Every cell takes
// out' = not (out or mod and p). A TSPC cell takes mod' = modin and out, a static cell
// mod' = modin ? out : mod, so cell 4 parks while P4 is low. A cell clocks on the rising
// edge of the cell before it, and CKDIV is cell 3's modulus retimed on CKINT.
struct Chain {
    std::array<int, 4> out{};
    std::array<int, 4> mod{};
    int ckdiv = 0;

    // true when CKDIV rises on this edge
    bool clock(int p) {
        int retimed = mod[2];
        std::array<int, 4> old_out = out, old_mod = mod;
        auto modin = [&](int cell) { return cell == 3 ? (p >> 4) & 1 : old_mod[cell + 1]; };
        for (int cell = 0; cell < 4; ++cell) {
            if (cell > 0 && !(old_out[cell - 1] == 0 && out[cell - 1] == 1))
                break;
            int bit = (p >> cell) & 1;
            out[cell] = !(old_out[cell] || (old_mod[cell] && bit));
            mod[cell] = cell < 2 ? (modin(cell) && old_out[cell]) : (modin(cell) ? old_out[cell] : old_mod[cell]);
        }
        bool rose = retimed && !ckdiv;
        ckdiv = retimed;
        return rose;
    }
};

// CKINT edges from each CKDIV edge to the next, P held
std::vector<int> periods(Chain chain, int p, int edges) {
    std::vector<int> found;
    int last = -1;
    for (int i = 0; i < edges; ++i)
        if (chain.clock(p)) {
            if (last >= 0)
                found.push_back(i - last);
            last = i;
        }
    return found;
}

Chain power_up(unsigned state) {
    Chain chain;
    for (int cell = 0; cell < 4; ++cell) {
        chain.out[cell] = (state >> (2 * cell)) & 1;
        chain.mod[cell] = (state >> (2 * cell + 1)) & 1;
    }
    return chain;
}

// every power-up state counts 16 once P is held there
void test_start_up() {
    int stalled_16 = 0, stalled_15 = 0, worst_first = 0;
    for (unsigned state = 0; state < 256; ++state) {
        Chain chain = power_up(state);
        int first = -1;
        for (int i = 0; i < 64 && first < 0; ++i)
            if (chain.clock(16))
                first = i;
        std::vector<int> held = periods(chain, 16, 400);
        bool counts = first >= 0 && held.size() >= 20;
        for (int period : held)
            counts = counts && period == 16;
        if (!counts)
            ++stalled_16;
        else if (first > worst_first)
            worst_first = first;

        std::vector<int> low = periods(power_up(state), 15, 400);
        if (low.size() < 20)
            ++stalled_15;
    }
    check::expect(stalled_16 == 0, "every power-up state counts 16");
    check::expect(worst_first <= 21, "first CKDIV edge within 21 CKINT cycles at 16, got " + std::to_string(worst_first));
    check::expect(stalled_15 == 128, "half the power-up states stall at 15, got " + std::to_string(stalled_15));
}

// The next word goes out a given number of CKINT edges after the edge on which the retimer
// raised CKDIV (negative: before the next such edge, as a hold test). Returns the miscounted
// cycles and the cycles seen.
std::pair<int, int> sequence(int offset, unsigned seed) {
    std::mt19937 random(seed);
    std::uniform_int_distribution<int> ratio(9, 23);
    std::vector<int> words(1200);
    for (std::size_t k = 0; k < words.size(); ++k)
        words[k] = k < 4 ? 16 : (k % 5 == 0 ? 15 + (k / 5) % 2 : ratio(random));

    Chain chain;
    int p = 16, next = 0, last = -1, wrong = 0, seen = 0;
    std::deque<std::pair<int, int>> pending;
    std::vector<int> edges;
    for (int i = 0; i < 30000 && next + 2 < static_cast<int>(words.size()); ++i) {
        while (!pending.empty() && pending.front().first <= i) {
            p = pending.front().second;
            pending.pop_front();
        }
        if (!chain.clock(p))
            continue;
        if (last >= 0) {
            ++seen;
            if (i - last != words[next])
                ++wrong;
        }
        last = i;
        ++next;
        if (offset > 0)
            pending.emplace_back(i + offset, words[next]);
        else
            pending.emplace_back(i + words[next] + offset, words[next + 1]);
    }
    return {wrong, seen};
}

// P may change from 4 CKINT cycles before the retimed edge to 3 after it
void test_window() {
    for (int offset = -4; offset <= 3; ++offset) {
        if (offset == 0)
            continue;
        auto [wrong, seen] = sequence(offset, 11);
        check::expect(seen > 1000 && wrong == 0, "word out at " + std::to_string(offset) + " CKINT cycles counted right");
    }
    for (int offset : {-5, 4}) {
        auto [wrong, seen] = sequence(offset, 11);
        check::expect(seen < 1000 || wrong > 0, "word out at " + std::to_string(offset) + " CKINT cycles miscounts");
    }
}

}  // namespace

int main() {
    test_start_up();
    test_window();
    return check::summary("test_count_chain");
}
