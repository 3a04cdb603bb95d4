// Analog block equations
#include "analog.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace dobbit {

double interpolate(const Table& table, double x)
{
    const auto& xs = table.x;
    const auto& ys = table.y;
    if (x <= xs.front())
        return ys.front();
    if (x >= xs.back())
        return ys.back();
    std::size_t i = std::upper_bound(xs.begin(), xs.end(), x) - xs.begin();
    double f = (x - xs[i - 1]) / (xs[i] - xs[i - 1]);
    return ys[i - 1] + f * (ys[i] - ys[i - 1]);
}

double leg_ohm(const Table& legs, int code)
{
    Table conductance{legs.x, {}};
    for (double ohm : legs.y)
        conductance.y.push_back(1.0 / ohm);
    return 1.0 / interpolate(conductance, code);
}

Impedance main_impedance(const Params& p, int pcode, int ncode)
{
    return {leg_ohm(p.leg_pullup, pcode) / 4.0, leg_ohm(p.leg_pulldown, ncode) / 4.0};
}

Impedance boosted_impedance(const Params& p, int pcode, int ncode, int pairs)
{
    double legs = 4.0 + 2.0 * pairs;
    return {leg_ohm(p.leg_pullup, pcode) / legs, leg_ohm(p.leg_pulldown, ncode) / legs};
}

double launched_v(double vdd, double r_ohm) { return 0.5 * vdd * z0_ohm / (z0_ohm + r_ohm); }

// edge response

EdgeResponse::EdgeResponse(const std::vector<double>& step, double dt_ps, double reference_ramp_ps,
                           double ramp_ps, double scale, double settle_fraction)
    : dt_(dt_ps)
{
    const double reference_mid = 0.5 * reference_ramp_ps;
    std::size_t n = step.size();
    std::vector<double> integral(n, 0.0);
    for (std::size_t i = 1; i < n; ++i)
        integral[i] = integral[i - 1] + 0.5 * (step[i - 1] + step[i]) * dt_ps;
    double end_t = (n - 1) * dt_ps;

    auto running = [&](double t) {
        if (t <= 0.0)
            return 0.0;
        if (t >= end_t)
            return integral[n - 1] + step[n - 1] * (t - end_t);
        std::size_t i = static_cast<std::size_t>(t / dt_ps);
        double x = t - i * dt_ps;
        double slope = (step[i + 1] - step[i]) / dt_ps;
        return integral[i] + step[i] * x + 0.5 * slope * x * x;
    };

    // a ramp shorter than a sample is a plain step
    double ramp = std::max(ramp_ps, 1e-3);
    start_ps_ = -0.5 * ramp - reference_mid;
    double stop = end_t + 0.5 * ramp;
    std::size_t count = static_cast<std::size_t>(std::ceil((stop - start_ps_) / dt_ps)) + 1;
    y_.resize(count);
    for (std::size_t j = 0; j < count; ++j) {
        double tau = start_ps_ + j * dt_ps;
        double shifted = tau + reference_mid;
        y_[j] = scale * (running(shifted + 0.5 * ramp) - running(shifted - 0.5 * ramp)) / ramp;
    }
    final_ = scale * step.back();

    settle_ps_ = start_ps_;
    double band = settle_fraction * std::abs(final_);
    for (std::size_t j = count; j-- > 0;)
        if (std::abs(y_[j] - final_) > band) {
            settle_ps_ = start_ps_ + (j + 1) * dt_ps;
            break;
        }
}

double EdgeResponse::operator()(double tau_ps) const
{
    double x = (tau_ps - start_ps_) / dt_;
    if (x <= 0.0)
        return 0.0;
    if (tau_ps >= settle_ps_ || x >= y_.size() - 1)
        return final_;
    std::size_t i = static_cast<std::size_t>(x);
    double f = x - i;
    return y_[i] + f * (y_[i + 1] - y_[i]);
}

// line

Line::Line(EdgeResponse rise, EdgeResponse fall, double rest_v)
    : rise_(std::move(rise)), fall_(std::move(fall)), settled_(rest_v)
{
}

double Line::settle_ps() const { return std::max(rise_.settle_ps(), fall_.settle_ps()); }

void Line::step(double t_ps, double delta_v)
{
    if (delta_v == 0.0)
        return;
    if (!edges_.empty() && edges_.back().t == t_ps) {
        edges_.back().dv += delta_v;
        return;
    }
    edges_.push_back({t_ps, delta_v});
}

double Line::operator()(double t_ps) const
{
    double v = settled_;
    for (const Edge& edge : edges_) {
        double tau = t_ps - edge.t;
        v += edge.dv * (edge.dv > 0.0 ? rise_(tau) : fall_(tau));
    }
    return v;
}

void Line::forget_before(double t_ps)
{
    double horizon = t_ps - settle_ps();
    while (!edges_.empty() && edges_.front().t < horizon) {
        const Edge& edge = edges_.front();
        settled_ += edge.dv * (edge.dv > 0.0 ? rise_.final_value() : fall_.final_value());
        edges_.pop_front();
    }
}

double Line::crossing(double lo_ps, double hi_ps, double level) const
{
    double a = lo_ps, b = hi_ps;
    double fa = (*this)(a) - level, fb = (*this)(b) - level;
    if (fa == 0.0)
        return a;
    if ((fa > 0.0) == (fb > 0.0))
        return -1.0;

    // Illinois regula falsi
    int side = 0;
    for (int i = 0; i < 40 && b - a > 0.05; ++i) {
        double c = (a * fb - b * fa) / (fb - fa);
        double fc = (*this)(c) - level;
        if ((fc > 0.0) == (fb > 0.0)) {
            b = c;
            fb = fc;
            if (side == -1)
                fa *= 0.5;
            side = -1;
        } else {
            a = c;
            fa = fc;
            if (side == 1)
                fb *= 0.5;
            side = 1;
        }
        if (fc == 0.0)
            return c;
    }
    return (a * fb - b * fa) / (fb - fa);
}

// driver

TxDriver::TxDriver(const Params& p, Line line, bool boost) : p_(&p), line_(std::move(line)), boost_(boost)
{
    set_codes(32, 32, 0, 0);
}

void TxDriver::set_codes(int pcode, int ncode, int pairs, int release)
{
    int codes = pcode | ncode << 6 | pairs << 12 | release << 16;
    if (codes == codes_)
        return;
    codes_ = codes;
    main_ = main_impedance(*p_, pcode, ncode);
    boosted_ohm_ = boosted_impedance(*p_, pcode, ncode, pairs);
    pairs_ = pairs;
    width_ps_ = p_->boost_width_ps.at(release & 7);
}

void TxDriver::bit(double t, int din, long aux) { pending_.insert({t, {Kind::din, din, aux}}); }

void TxDriver::enable(double t, int oe) { pending_.insert({t, {Kind::oe, oe, 0}}); }

void TxDriver::boost_enable(double t, int en) { pending_.insert({t, {Kind::en, en, 0}}); }

// A boosted source Rb launches z0/(z0+Rb) of the rail step, so a fixed source of Rm would
// need (z0+Rm)/(z0+Rb) times the step while boosted.
double TxDriver::target() const
{
    if (!oe_)
        return 0.0;
    const Impedance& r = boosted_ ? boosted_ohm_ : main_;
    return din_ ? launched_v(p_->vdd, r.pullup) : -launched_v(p_->vdd, r.pulldown);
}

void TxDriver::commit(double horizon, const BitHook& on_bit)
{
    while (!pending_.empty() && pending_.begin()->first <= horizon) {
        double t = pending_.begin()->first;
        Change change = pending_.begin()->second;
        pending_.erase(pending_.begin());

        switch (change.kind) {
        case Kind::din:
            if (on_bit)
                on_bit(t, change.value, oe_, change.aux);
            if (change.value == din_)
                continue;
            din_ = change.value;
            boosted_ = false;
            if (boost_ && oe_ && en_ && pairs_ > 0) {
                boosted_ = true;
                ++boost_id_;
                // -1: no release was measured, so the boost holds until the next edge
                if (width_ps_ > 0.0)
                    pending_.insert({t + width_ps_, {Kind::release, 0, boost_id_}});
            }
            break;
        case Kind::oe:
            if (change.value == oe_)
                continue;
            oe_ = change.value;
            boosted_ = false;
            break;
        case Kind::en:
            en_ = change.value;
            continue;
        case Kind::release:
            if (change.aux != boost_id_ || !boosted_)
                continue;
            boosted_ = false;
            break;
        }
        double next = target();
        line_.step(t, next - level_);
        level_ = next;
    }
}

double Line::crossing(double lo_ps, double hi_ps, double level, double guess_ps) const
{
    const double narrow = 25.0;
    if (guess_ps - narrow > lo_ps && guess_ps + narrow < hi_ps) {
        double found = crossing(guess_ps - narrow, guess_ps + narrow, level);
        if (found >= 0.0)
            return found;
    }
    return crossing(lo_ps, hi_ps, level);
}

std::vector<Line::Crossing> Line::crossings(double lo_ps, double hi_ps, double level, double step_ps) const
{
    if (!(step_ps > 0.0) || !std::isfinite(lo_ps) || !std::isfinite(hi_ps))
        throw std::invalid_argument("crossings: the step must be positive and the window finite");
    std::vector<Crossing> found;
    if (!(hi_ps > lo_ps))
        return found;
    int points = std::max(1, static_cast<int>(std::ceil((hi_ps - lo_ps) / step_ps)));
    double a = lo_ps;
    bool above = (*this)(a) > level;
    for (int i = 1; i <= points; ++i) {
        double b = i == points ? hi_ps : lo_ps + (hi_ps - lo_ps) * i / points;
        bool now = (*this)(b) > level;
        if (now != above)
            found.push_back({crossing(a, b, level), now ? 1 : -1});
        above = now;
        a = b;
    }
    return found;
}

// strobe receivers

std::optional<CrossDelay> toggle_cross_delay(Line line)
{
    const int toggles = 32;
    const double first = 2.0 * ui_ps;
    double rest = line(-1e9);
    line.step(0.0, -1.0);
    for (int k = 0; k < toggles; ++k)
        line.step(first + k * ui_ps, k % 2 ? -2.0 : 2.0);

    // the line settles on the last level, so the last crossings belong to the last toggles
    double end = first + toggles * ui_ps + line.settle_ps();
    auto found = line.crossings(0.0, end, rest, 1.0);
    if (static_cast<int>(found.size()) < toggles / 2)
        return std::nullopt;
    double sum[2] = {0.0, 0.0};
    for (int j = 0; j < toggles / 2; ++j) {
        int k = toggles - 1 - j;
        const auto& crossing = found[found.size() - 1 - j];
        int rising = k % 2 == 0;
        if ((crossing.direction > 0) != rising || crossing.t_ps < first + k * ui_ps)
            return std::nullopt;
        sum[rising] += crossing.t_ps - (first + k * ui_ps);
    }
    CrossDelay delay;
    delay.rise_ps = sum[1] / (toggles / 4);
    delay.fall_ps = sum[0] / (toggles / 4);
    return delay;
}

CrossDelay strobe_cross_delay(const Line& line, double half_time_ps)
{
    return toggle_cross_delay(line).value_or(CrossDelay{half_time_ps, half_time_ps});
}

double strobe_crossing(const Line& line, double centre_ps, int rising, double level)
{
    for (const auto& found : line.crossings(centre_ps - 0.5 * ui_ps, centre_ps + 0.5 * ui_ps, level,
                                            strobe_scan_step_ps))
        if ((found.direction > 0) == (rising != 0))
            return found.t_ps;
    return -1.0;
}

std::vector<StrobeWindows::Found> StrobeWindows::search(const Line& line, double centre_ps, double level_v,
                                                        int value, int index, long tag)
{
    double start = centre_ps - 0.5 * ui_ps;
    bool joined = scanned_ps_ > start - ui_ps;
    if (joined)
        start = scanned_ps_;
    double end = std::max(start, centre_ps + 0.5 * ui_ps);
    scanned_ps_ = end;

    std::vector<Found> out;
    bool matched = false;
    for (const auto& crossing : line.crossings(start, end, level_v, strobe_scan_step_ps)) {
        Found found{crossing.t_ps, crossing.direction > 0, -1, tag};
        if (found.level == value && !matched) {
            found.index = index;
            matched = true;
        } else if (joined && !matched_ && found.level == value_) {
            found.index = index_;
            found.tag = tag_;
            matched_ = true;
        }
        out.push_back(found);
    }
    value_ = value;
    index_ = index;
    tag_ = tag;
    matched_ = matched;
    return out;
}

// delay line

DelayLine::DelayLine(const Table& table) : table_(table) {}

double DelayLine::delay_ps(int code) const
{
    if (code < 0 || code > 127)
        throw ParamError("delay code " + std::to_string(code) + " is outside 0 to 127");
    return interpolate(table_, code);
}

double vref_rx_v(const Params& p, int code) { return interpolate(p.vref_rx, code); }

// calibration comparator

double ZqComparator::node_v(bool sel, int zp, int zn) const
{
    double vdd = p_->vdd;
    double pullup = leg_ohm(p_->leg_pullup, zp);
    if (!sel) {
        if (rzq_ohm_ <= 0.0)
            return vdd;
        return vdd * rzq_ohm_ / (rzq_ohm_ + pullup);
    }
    double pulldown = leg_ohm(p_->leg_pulldown, zn);
    return vdd * pulldown / (pullup + pulldown);
}

bool ZqComparator::decide(bool sel, bool swap, int zp, int zn, double noise_v) const
{
    double node = node_v(sel, zp, zn);
    double vref = 0.5 * p_->vdd;
    double plus = swap ? vref : node;
    double minus = swap ? node : vref;
    return plus - minus + offset_v_ + noise_v > 0.0;
}

double log10_q(double x)
{
    if (x < 25.0)
        return std::log10(std::max(0.5 * std::erfc(x / std::sqrt(2.0)),
                                   std::numeric_limits<double>::min()));
    // Q(x) = phi(x) / x (1 - 1/x^2 + 3/x^4 ...)
    double ln = -0.5 * x * x - std::log(x * std::sqrt(2.0 * M_PI)) + std::log1p(-1.0 / (x * x));
    return ln / std::log(10.0);
}

}  // namespace dobbit
