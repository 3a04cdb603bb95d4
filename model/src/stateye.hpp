// Statistical eye of one bit: error probability over Gaussian timing jitter and voltage noise
#pragma once

#include <stdexcept>
#include <vector>

namespace dobbit {

struct StatEyeError : std::invalid_argument {
    using std::invalid_argument::invalid_argument;
};

// Shortest half-span of a scan around the sampling point, in sigma_t
constexpr double stat_eye_min_span_sigma = 6.0;

// log10 of P = sum over tau of w(tau) Q(m(phase + tau) / sigma_v), with w the Gaussian of
// sigma_t_ps and m the bit's margin scan (volts, positive when right), linear between its
// points. Jitter that lands beyond either end of the scan counts as an error, and the scan must
// reach stat_eye_min_span_sigma either side of the phase. margin_shift_v is added to every
// margin (a threshold offset).
double stat_eye_log10(const std::vector<double>& offsets_ps, const std::vector<double>& margins_v,
                      double sigma_v, double sigma_t_ps, double phase_ps = 0.0, double margin_shift_v = 0.0);

}  // namespace dobbit
