#include "synthesizer.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace haifrac {

Synthesizer::Synthesizer(const Parameters &parameters)
    : parameters_(parameters),
      filter_(parameters.r1_ohm, parameters.c1_f, parameters.c2_f, parameters.r3_ohm, parameters.c3_f) {
    filter_.set_nodes(parameters.vmid_v, parameters.vmid_v, parameters.vmid_v);
    set_reference(0.5 / parameters.fref_hz, 1.0 / parameters.fref_hz);
}

void Synthesizer::set_reference(double first_rise, double period) {
    first_reference_ = first_rise;
    next_reference_ = first_rise;
    reference_period_ = period;
    reference_level_ = false;
    reference_edges_ = 0;
}

void Synthesizer::set_running(bool running) {
    if (running && !running_) {
        enable_rise_ = time_;
        start_piece(0.0);
    }
    if (!running)
        next_piece_ = never;
    running_ = running;
}

// shares of the piece that starts since_enable after EN, taken in its middle
void Synthesizer::start_piece(double since_enable) {
    double end = startup_.next_piece(since_enable);
    if (std::isinf(end)) {
        ring_share_ = pump_share_ = 1.0;
        next_piece_ = never;
        return;
    }
    double middle = 0.5 * (since_enable + end);
    ring_share_ = startup_.ring_at(middle);
    pump_share_ = startup_.pump_at(middle);
    piece_end_ = end;
    next_piece_ = enable_rise_ + end;
}

void Synthesizer::set_preset(bool preset) {
    preset_ = preset;
    if (preset_)
        filter_.set_nodes(parameters_.vmid_v, parameters_.vmid_v, parameters_.vmid_v);
}

void Synthesizer::set_pfd_enable(bool enable) {
    pfd_enable_ = enable;
    if (!enable) {
        up_ = down_ = false;
        reset_at_ = never;
        pending_reference_ = -1.0;
    }
}

double pump_trim(unsigned code) {
    return (20.0 - icp_reset_code) / (20.0 - static_cast<double>(code & 7u));
}

// into vcp while up, out while down
double Synthesizer::pump_current() const {
    double trim = pump_scale_ * pump_share_ * pump_trim(icp_code_);
    return trim * ((up_ ? parameters_.icp_up_a : 0.0) - (down_ ? parameters_.icp_down_a : 0.0));
}

double Synthesizer::frequency_at(double vctrl) const {
    return parameters_.bands.frequency(band_, vctrl) * (1.0 + frequency_error_) * ring_share_;
}

double Synthesizer::slope_at(double vctrl) const {
    return parameters_.bands.slope(band_, vctrl) * (1.0 + frequency_error_) * ring_share_;
}

// oscillator cycles over the next h seconds, with f linear in VCTRL about its present value
double Synthesizer::cycles_over(double h) const {
    if (!running_)
        return 0.0;
    const double v0 = filter_.vctrl();
    if (preset_)
        return frequency_at(v0) * h;
    double vctrl, integral;
    filter_.look_ahead(h, pump_current(), vctrl, integral);
    return frequency_at(v0) * h + slope_at(v0) * (integral - v0 * h);
}

// Newton on the phase, whose derivative is the frequency at the end of the step
double Synthesizer::time_to_cycles(double target) const {
    const double current = pump_current();
    double h = target / frequency_at(filter_.vctrl());
    for (int iteration = 0; iteration < 20; ++iteration) {
        double vctrl = filter_.vctrl(), integral = 0.0;
        if (!preset_)
            filter_.look_ahead(h, current, vctrl, integral);
        double error = cycles_over(h) - target;
        double step = error / frequency_at(vctrl);
        h -= step;
        if (std::fabs(error) < 1e-12)
            break;
    }
    return h;
}

void Synthesizer::advance(double h) {
    if (h <= 0.0)
        return;
    double cycles = cycles_over(h);
    if (!preset_)
        filter_.advance(h, pump_current());
    cycles_ += cycles;
    if (quarter_enabled_)
        quarter_cycles_ += cycles;
    time_ += h;
}

void Synthesizer::reference_rise(double time) {
    if (!pfd_enable_)
        return;
    if (pending_reference_ >= 0.0)
        settle_sample(never);
    pending_reference_ = time;
    if (!up_ && reset_at_ == never) {
        up_ = true;
        if (down_)
            reset_at_ = time + parameters_.reset_delay_s;
    }
}

void Synthesizer::divided_rise(double time) {
    if (!pfd_enable_)
        return;
    if (pending_reference_ >= 0.0)
        settle_sample(time);
    last_divided_ = time;
    if (!down_ && reset_at_ == never) {
        down_ = true;
        if (up_)
            reset_at_ = time + parameters_.reset_delay_s;
    }
}

// the reference edge waiting for its nearest divided edge, on either side
void Synthesizer::settle_sample(double divided_time) {
    double before = pending_reference_ - last_divided_;
    double after = divided_time - pending_reference_;
    if (recording && (std::isfinite(before) || std::isfinite(after)))
        samples.push_back({pending_reference_, before <= after ? -before : after});
    pending_reference_ = -1.0;
}

void Synthesizer::divided_edge_now(int ratio) {
    completed_cycles_ += static_cast<long long>(std::llround(cycles_));
    cycles_ = 0.0;
    ratio_ = ratio;
    divided_rise(time_);
}

void Synthesizer::run_until(double stop, Listener &listener) {
    while (true) {
        // next event other than the oscillator's
        double reference_at = next_reference_;
        double next = std::min({reference_at, reset_at_, divided_fall_, next_piece_, stop});

        // oscillator: the divided edge after ratio cycles, CKQ every 4 cycles
        double to_go = static_cast<double>(ratio_) - cycles_;
        bool divider = true;
        if (quarter_enabled_ && 4.0 - quarter_cycles_ < to_go) {
            to_go = 4.0 - quarter_cycles_;
            divider = false;
        }
        if (running_ && cycles_over(next - time_) >= to_go) {
            double h = time_to_cycles(to_go);
            advance(h);
            if (divider) {
                completed_cycles_ += ratio_;
                cycles_ -= ratio_;
                if (quarter_enabled_ && 4.0 - quarter_cycles_ <= 1e-9)
                    quarter_cycles_ = 4.0;
                divided_rise(time_);
                listener.divided(true, time_);
                int ratio = listener.next_ratio();
                if (ratio < 1)
                    throw std::runtime_error("divider ratio below 1");
                divided_fall_ = time_ + 0.5 * ratio / frequency();
                ratio_ = ratio;
            }
            if (quarter_enabled_ && quarter_cycles_ >= 4.0 - 1e-9) {
                quarter_cycles_ = 0.0;
                quarter_level_ = !quarter_level_;
                listener.quarter(quarter_level_, time_);
            }
            continue;
        }

        advance(next - time_);
        time_ = next;
        if (next == stop)
            return;
        if (next == next_piece_) {
            start_piece(piece_end_);
        } else if (next == reset_at_) {
            up_ = down_ = false;
            reset_at_ = never;
        } else if (next == divided_fall_) {
            divided_fall_ = never;
            listener.divided(false, time_);
        } else {
            reference_level_ = !reference_level_;
            ++reference_edges_;
            next_reference_ = first_reference_ + 0.5 * reference_period_ * static_cast<double>(reference_edges_);
            if (reference_level_)
                reference_rise(time_);
            listener.reference(reference_level_, time_);
        }
    }
}

}  // namespace haifrac
