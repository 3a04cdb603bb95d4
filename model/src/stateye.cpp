// Statistical eye integral of one bit
#include "stateye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

#include "analog.hpp"

namespace dobbit {

namespace {

constexpr double ln10 = 2.302585092994046;
constexpr double ln_half = -0.6931471805599453;
const double ln_sqrt_2pi = 0.5 * std::log(2.0 * M_PI);

// quadrature cells per sigma_t
constexpr double cells_per_sigma = 16.0;

// A cell whose upper bound lies this far (natural log) below the term at the best scan point
// is left out. A cell between scan points can outweigh that term by exp(u du) of the scan step
// (e^12 at 25 sigma and 0.5 sigma steps), so every term above 1e-8 of the sum is kept.
constexpr double ln_drop = 30.0;

// noise beyond which a bit is taken as wrong whatever the cell: Q(-8) = 1 - 6e-16
constexpr double x_wrong = 8.0;

double ln_q(double x) { return log10_q(x) * ln10; }

double ln_add(double a, double b)
{
    if (a < b)
        std::swap(a, b);
    if (b == -std::numeric_limits<double>::infinity())
        return a;
    return a + std::log1p(std::exp(b - a));
}

// Gaussian mass between lo and hi, from the tail nearer to it
double ln_mass(double lo, double hi)
{
    if (lo >= 0.0) {
        double a = ln_q(lo);
        return a + std::log1p(-std::exp(ln_q(hi) - a));
    }
    if (hi <= 0.0)
        return ln_mass(-hi, -lo);
    return std::log1p(-(std::exp(ln_q(hi)) + std::exp(ln_q(-lo))));
}

// Gaussian mass of a cell of width du about u, with phi taken as exponential across the cell:
// phi(u) du sinh(a) / a, a = |u| du / 2. The quadratic term left out is du^2 / 8 at most.
double ln_cell_mass(double u, double du, double ln_du)
{
    double a = 0.5 * std::abs(u) * du, a2 = a * a;
    double shape = a < 0.5 ? a2 / 6.0 - a2 * a2 / 180.0 : std::log(std::sinh(a) / a);
    return -0.5 * u * u - ln_sqrt_2pi + ln_du + shape;
}

// sum of exp(term), kept as exp(reference) times a sum near 1
struct LogSum {
    double reference;
    double sum = 1.0;
    explicit LogSum(double first) : reference(first) {}
    void add(double term)
    {
        if (term > reference) {
            sum = sum * std::exp(reference - term) + 1.0;
            reference = term;
        } else {
            sum += std::exp(term - reference);
        }
    }
    double ln() const { return reference + std::log(sum); }
};

// upper bound of the mass between u0 and u1 from its inner edge, ln_width a bound of ln(u1 - u0)
double ln_cell_bound(double u0, double u1, double ln_width)
{
    double inner = u0 > 0.0 ? u0 : (u1 < 0.0 ? -u1 : 0.0);
    return ln_width - 0.5 * inner * inner - ln_sqrt_2pi;
}

// Q(x) <= 1/2 for x >= 0, and Q(x) <= phi(x) / x <= exp(-x^2 / 2) for x >= 1
double ln_q_bound(double x)
{
    if (x <= 0.0)
        return 0.0;
    if (x < 1.0)
        return ln_half;
    return -0.5 * x * x;
}

void check(const std::vector<double>& offsets_ps, const std::vector<double>& margins_v, double sigma_v,
           double sigma_t_ps, double phase_ps, double margin_shift_v)
{
    if (offsets_ps.size() < 2 || offsets_ps.size() != margins_v.size())
        throw StatEyeError("statistical eye: the scan needs at least two offsets and one margin each, got " +
                           std::to_string(offsets_ps.size()) + " and " + std::to_string(margins_v.size()));
    if (!(sigma_v > 0.0) || !std::isfinite(sigma_v) || !(sigma_t_ps > 0.0) || !std::isfinite(sigma_t_ps))
        throw StatEyeError("statistical eye: sigma_v and sigma_t must be positive, got " +
                           std::to_string(sigma_v) + " V and " + std::to_string(sigma_t_ps) + " ps");
    if (!std::isfinite(phase_ps) || !std::isfinite(margin_shift_v))
        throw StatEyeError("statistical eye: the phase and the margin shift must be numbers");
    for (std::size_t i = 0; i < offsets_ps.size(); ++i) {
        if (!std::isfinite(offsets_ps[i]) || !std::isfinite(margins_v[i]))
            throw StatEyeError("statistical eye: scan point " + std::to_string(i) + " is not a number");
        if (i > 0 && !(offsets_ps[i] > offsets_ps[i - 1]))
            throw StatEyeError("statistical eye: scan offsets must increase, point " + std::to_string(i));
    }
    double reach = stat_eye_min_span_sigma * sigma_t_ps;
    if (offsets_ps.front() > phase_ps - reach || offsets_ps.back() < phase_ps + reach)
        throw StatEyeError("statistical eye: the scan from " + std::to_string(offsets_ps.front()) + " to " +
                           std::to_string(offsets_ps.back()) + " ps does not reach " +
                           std::to_string(stat_eye_min_span_sigma) + " sigma either side of " +
                           std::to_string(phase_ps) + " ps");
}

}  // namespace

double stat_eye_log10(const std::vector<double>& offsets_ps, const std::vector<double>& margins_v,
                      double sigma_v, double sigma_t_ps, double phase_ps, double margin_shift_v)
{
    check(offsets_ps, margins_v, sigma_v, sigma_t_ps, phase_ps, margin_shift_v);
    const std::size_t n = offsets_ps.size();
    auto u_at = [&](std::size_t j) { return (offsets_ps[j] - phase_ps) / sigma_t_ps; };
    auto x_at = [&](std::size_t j) { return (margins_v[j] + margin_shift_v) / sigma_v; };

    // jitter beyond the scan
    const double ln_outside = ln_add(ln_q(-u_at(0)), ln_q(u_at(n - 1)));

    // the scan point that bounds highest sets the level below which cells are left out
    std::size_t top = 0;
    double top_bound = -std::numeric_limits<double>::infinity();
    for (std::size_t j = 0; j < n; ++j) {
        double u = u_at(j), bound = -0.5 * u * u + ln_q_bound(x_at(j));
        if (bound > top_bound) {
            top_bound = bound;
            top = j;
        }
    }
    const double du_top = 1.0 / cells_per_sigma;
    const double reference = std::max(ln_cell_mass(u_at(top), du_top, std::log(du_top)) + ln_q(x_at(top)),
                                      ln_outside);
    const double floor = reference - ln_drop;

    // cells of each scan interval, with the margin linear across it
    LogSum total(ln_outside);
    for (std::size_t j = 0; j + 1 < n; ++j) {
        double a = u_at(j), b = u_at(j + 1), xa = x_at(j), xb = x_at(j + 1);
        // ln(w) <= w - 1 spares a logarithm for every interval
        if (ln_cell_bound(a, b, b - a - 1.0) + ln_q_bound(std::min(xa, xb)) <= floor)
            continue;
        // an interval that is wrong at every point takes its mass whole
        if (std::max(xa, xb) < -x_wrong) {
            total.add(ln_mass(a, b) + ln_q(std::max(xa, xb)));
            continue;
        }
        int cells = std::max(1, static_cast<int>(std::ceil((b - a) * cells_per_sigma)));
        double du = (b - a) / cells, ln_du = std::log(du);
        for (int c = 0; c < cells; ++c) {
            double u0 = a + c * du;
            double x = xa + (xb - xa) * (c + 0.5) / cells;
            if (ln_cell_bound(u0, u0 + du, ln_du) + ln_q_bound(x) <= floor)
                continue;
            total.add(ln_cell_mass(u0 + 0.5 * du, du, ln_du) + ln_q(x));
        }
    }
    return total.ln() / ln10;
}

}  // namespace dobbit
