// Boosted transmitter of the AMI model
#include "tx_boost.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace dobbit_ami {

namespace {

void check_range(const char* name, int value, int low, int high)
{
    if (value < low || value > high)
        throw dobbit::ParamError(std::string(name) + " must be " + std::to_string(low) + " to " +
                                 std::to_string(high) + ", got " + std::to_string(value));
}

// A unit step whose ramp is one sample long, so a line of it read at the middle of a sample is the
// average of the launched wave over that sample.
dobbit::Line sample_average_line(double sample_ps)
{
    dobbit::EdgeResponse step({1.0, 1.0}, sample_ps, 0.0, sample_ps, 1.0);
    return dobbit::Line(step, step, 0.0);
}

}  // namespace

void check_codes(const TxCodes& codes)
{
    check_range("pullup_code", codes.pullup, 0, 63);
    check_range("pulldown_code", codes.pulldown, 0, 63);
    check_range("release_code", codes.release, 0, 7);
    check_range("boost_pairs", codes.pairs, 0, 4);
}

Boost boost_of(const dobbit::Params& params, const TxCodes& codes)
{
    check_codes(codes);
    dobbit::Impedance main = dobbit::main_impedance(params, codes.pullup, codes.pulldown);
    dobbit::Impedance boosted =
        dobbit::boosted_impedance(params, codes.pullup, codes.pulldown, codes.pairs);

    Boost boost;
    boost.width_ps = params.boost_width_ps.at(codes.release);
    boost.main_up_v = dobbit::launched_v(params.vdd, main.pullup);
    boost.main_down_v = dobbit::launched_v(params.vdd, main.pulldown);
    boost.up = dobbit::launched_v(params.vdd, boosted.pullup) / boost.main_up_v;
    boost.down = dobbit::launched_v(params.vdd, boosted.pulldown) / boost.main_down_v;
    return boost;
}

BoostedStimulus::BoostedStimulus(const dobbit::Params& params, const TxCodes& codes, double sample_ps)
    : boost_(boost_of(params, codes)),
      sample_ps_(sample_ps),
      driver_(params, sample_average_line(sample_ps), true)
{
    driver_.set_codes(codes.pullup, codes.pulldown, codes.pairs, codes.release);
}

// The driver starts settled on the first sample's bit after an edge long ago, so a boost held to
// the next edge is on from the start, as it would be after any earlier edge on the link.
void BoostedStimulus::start(double t_ps, int din)
{
    const double long_ago = 1e6;
    driver_.enable(t_ps - 2.0 * long_ago, 1);
    driver_.boost_enable(t_ps - 2.0 * long_ago, 1);
    driver_.bit(t_ps - 1.5 * long_ago, !din);
    driver_.bit(t_ps - long_ago, din);
    din_ = din;
}

void BoostedStimulus::process(double* wave, long size)
{
    for (long i = 0; i < size; ++i, ++sample_) {
        double t = sample_ * sample_ps_;
        int din = wave[i] > 0.0;
        if (din_ < 0)
            start(t, din);
        else if (din != din_)
            driver_.bit(t, din);
        din_ = din;

        driver_.commit(t + sample_ps_);
        dobbit::Line& line = driver_.line();
        double launched = line(t + 0.5 * sample_ps_);
        line.forget_before(t);
        double main = launched > 0.0 ? boost_.main_up_v : boost_.main_down_v;
        wave[i] = std::abs(wave[i]) * launched / main;
    }
}

void apply_linear_part(const Boost& boost, double sample_ps, double* row, long size)
{
    double c = 0.25 * (boost.up + boost.down - 2.0);
    if (boost.width_ps < 0.0) {
        for (long n = 0; n < size; ++n)
            row[n] *= 1.0 + 2.0 * c;
        return;
    }

    double delay = boost.width_ps / sample_ps;
    long whole = static_cast<long>(std::floor(delay));
    double fraction = delay - whole;
    std::vector<double> x(row, row + size);
    auto at = [&](long n) { return n >= 0 ? x[n] : 0.0; };
    for (long n = 0; n < size; ++n)
        row[n] = (1.0 + c) * x[n] - c * ((1.0 - fraction) * at(n - whole) + fraction * at(n - whole - 1));
}

}  // namespace dobbit_ami
