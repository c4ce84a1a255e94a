#include "spectrum.hpp"

#include <cmath>
#include <complex>
#include <stdexcept>

namespace haifrac {

namespace {

void fft(std::vector<std::complex<double>> &data) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        const std::complex<double> turn = std::polar(1.0, -2.0 * M_PI / static_cast<double>(length));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w(1.0, 0.0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                auto even = data[start + k];
                auto odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= turn;
            }
        }
    }
}

}  // namespace

Tone largest_tone(std::vector<double> samples, double sample_rate_hz, double low_hz, double high_hz) {
    std::size_t n = 1;
    while (2 * n <= samples.size())
        n *= 2;
    if (n < 64)
        throw std::runtime_error("too few samples for a spectrum");
    samples.resize(n);

    // mean and trend
    double mean_index = (static_cast<double>(n) - 1.0) / 2.0, mean = 0.0;
    for (double value : samples)
        mean += value;
    mean /= static_cast<double>(n);
    double covariance = 0.0, variance = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        covariance += (static_cast<double>(k) - mean_index) * (samples[k] - mean);
        variance += (static_cast<double>(k) - mean_index) * (static_cast<double>(k) - mean_index);
    }
    const double slope = covariance / variance;

    // flat top, five terms
    const double a[5] = {0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368};
    std::vector<std::complex<double>> data(n);
    double window_sum = 0.0;
    for (std::size_t k = 0; k < n; ++k) {
        double x = 2.0 * M_PI * static_cast<double>(k) / static_cast<double>(n);
        double w = a[0] - a[1] * std::cos(x) + a[2] * std::cos(2 * x) - a[3] * std::cos(3 * x) + a[4] * std::cos(4 * x);
        window_sum += w;
        data[k] = w * (samples[k] - mean - slope * (static_cast<double>(k) - mean_index));
    }
    fft(data);

    Tone worst;
    const double bin = sample_rate_hz / static_cast<double>(n);
    for (std::size_t k = 1; k <= n / 2; ++k) {
        double f = bin * static_cast<double>(k);
        if (f < low_hz || f > high_hz)
            continue;
        double amplitude = (k == n / 2 ? 1.0 : 2.0) * std::abs(data[k]) / window_sum;
        if (amplitude > worst.amplitude)
            worst = {f, amplitude};
    }
    if (worst.frequency_hz == 0.0)
        throw std::runtime_error("no bin between the frequency limits");
    return worst;
}

}  // namespace haifrac
