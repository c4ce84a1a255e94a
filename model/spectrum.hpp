#pragma once

#include <vector>

namespace haifrac {

struct Tone {
    double frequency_hz = 0.0;
    double amplitude = 0.0;  // peak, in the unit of the samples
};

// Largest tone between low_hz and high_hz of a uniformly sampled record, after the mean and the
// linear trend are removed. A flat-top window keeps the amplitude of a tone between bins within
// 0.1 dB. The record is cut to the largest power of two.
Tone largest_tone(std::vector<double> samples, double sample_rate_hz, double low_hz, double high_hz);

}  // namespace haifrac
