// Reference for the AMI transmitter: the link model's driver and far-pad line on a bit pattern
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "analog.hpp"
#include "params.hpp"

using namespace dobbit;

namespace {

struct Options {
    std::string params;
    std::string bits;
    std::string out;
    int samples_per_ui = 64;
    int pullup = 31;
    int pulldown = 29;
    int release = 0;
    int pairs = 4;
    double edge_ps = -1.0;
};

const char* const usage =
    "usage: tx_reference --params FILE --bits 0110... --out FILE [--samples-per-ui N]\n"
    "                    [--pullup CODE] [--pulldown CODE] [--release CODE] [--pairs N] [--edge-ps PS]\n";

int whole(const std::string& text)
{
    std::size_t used = 0;
    int value = std::stoi(text, &used);
    if (used != text.size())
        throw std::invalid_argument(text);
    return value;
}

Options parse(int argc, char** argv)
{
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc)
            throw std::invalid_argument(flag + " needs a value");
        std::string value = argv[++i];
        if (flag == "--params")
            options.params = value;
        else if (flag == "--bits")
            options.bits = value;
        else if (flag == "--out")
            options.out = value;
        else if (flag == "--samples-per-ui")
            options.samples_per_ui = whole(value);
        else if (flag == "--pullup")
            options.pullup = whole(value);
        else if (flag == "--pulldown")
            options.pulldown = whole(value);
        else if (flag == "--release")
            options.release = whole(value);
        else if (flag == "--pairs")
            options.pairs = whole(value);
        else if (flag == "--edge-ps")
            options.edge_ps = std::stod(value);
        else
            throw std::invalid_argument("unknown option " + flag);
    }
    if (options.params.empty() || options.bits.empty() || options.out.empty())
        throw std::invalid_argument("--params, --bits and --out are required");
    if (options.bits.find_first_not_of("01") != std::string::npos)
        throw std::invalid_argument("--bits takes 0 and 1 only");
    if (options.samples_per_ui < 1)
        throw std::invalid_argument("--samples-per-ui must be at least 1");
    return options;
}

// The driver as the link drives DQ: settled on a bit after an edge long ago, then one bit every
// UI from t = 0.
TxDriver driver(const Params& params, const Options& options, const Line& line, int pairs,
                const std::string& bits, int settled)
{
    TxDriver tx(params, line, true);
    tx.set_codes(options.pullup, options.pulldown, pairs, options.release);
    tx.enable(-2e6, 1);
    tx.boost_enable(-2e6, 1);
    tx.bit(-1.5e6, !settled);
    tx.bit(-1e6, settled);
    for (std::size_t k = 0; k < bits.size(); ++k)
        tx.bit(k * ui_ps, bits[k] == '1');
    return tx;
}

// the link model's far-pad line (Link's constructor), optionally with one edge time for both
Line far_line(const Params& params, double edge_ps)
{
    double rise = edge_ps > 0.0 ? edge_ps : params.drv_rise_ps;
    double fall = edge_ps > 0.0 ? edge_ps : params.drv_fall_ps;
    const auto& step = params.write_step_far;
    return Line(EdgeResponse(step, params.chan_dt_ps, 0.0, rise / 0.6, 2.0),
                EdgeResponse(step, params.chan_dt_ps, 0.0, fall / 0.6, 2.0), 0.5 * params.vdd);
}

// far-pad response to one rising edge at t = 0 after a long low, per volt of main swing
std::vector<double> far_edge(const Params& params, const Options& options, int pairs, long samples,
                             double sample_ps, double main_swing_v)
{
    std::string bits(samples / options.samples_per_ui + 1, '1');
    TxDriver tx = driver(params, options, far_line(params, options.edge_ps), pairs, bits, 0);
    tx.commit(-ui_ps);
    double before = tx.line()(-ui_ps);

    std::vector<double> out(samples);
    for (long n = 0; n < samples; ++n) {
        double t = n * sample_ps;
        tx.commit(t + ui_ps);
        out[n] = (tx.line()(t) - before) / main_swing_v;
    }
    return out;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    try {
        options = parse(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "tx_reference: " << error.what() << "\n" << usage;
        return 2;
    }

    try {
        Params params = Params::read(options.params);
        Impedance main = main_impedance(params, options.pullup, options.pulldown);
        Impedance boosted = boosted_impedance(params, options.pullup, options.pulldown, options.pairs);
        double main_up = launched_v(params.vdd, main.pullup);
        double main_down = launched_v(params.vdd, main.pulldown);
        double sample_ps = ui_ps / options.samples_per_ui;
        long samples = static_cast<long>(options.bits.size()) * options.samples_per_ui;

        // launched wave, averaged over each sample on a fine grid, over the main wave of its side
        const int points = 1000;
        EdgeResponse sharp({1.0, 1.0}, 1e-3, 0.0, 1e-3, 1.0);
        int first = options.bits[0] == '1';
        TxDriver source = driver(params, options, Line(sharp, sharp, 0.0), options.pairs, options.bits, first);
        std::vector<double> launch(samples);
        for (long n = 0; n < samples; ++n) {
            double t = n * sample_ps;
            source.commit(t + sample_ps);
            double sum = 0.0;
            for (int j = 0; j < points; ++j) {
                double u = source.line()(t + (j + 0.5) * sample_ps / points);
                sum += u / (u > 0.0 ? main_up : main_down);
            }
            launch[n] = 0.5 * sum / points;
            source.line().forget_before(t);
        }

        TxDriver far =
            driver(params, options, far_line(params, options.edge_ps), options.pairs, options.bits, first);
        std::vector<double> far_v(samples);
        for (long n = 0; n < samples; ++n) {
            double t = n * sample_ps;
            far.commit(t + ui_ps);
            far_v[n] = far.line()(t) - 0.5 * params.vdd;
            far.line().forget_before(t);
        }

        double swing = main_up + main_down;
        std::vector<double> edge = far_edge(params, options, options.pairs, samples, sample_ps, swing);
        std::vector<double> analog = far_edge(params, options, 0, samples, sample_ps, swing);

        std::ofstream out(options.out);
        out.precision(10);
        out << "# tx_reference " << params.corner << ": t_ps launch far_v edge_far analog_step\n";
        for (long n = 0; n < samples; ++n)
            out << n * sample_ps << " " << launch[n] << " " << far_v[n] << " " << edge[n] << " "
                << analog[n] << "\n";
        out.close();
        if (!out)
            throw std::runtime_error("cannot write " + options.out);

        std::cout.precision(12);
        std::cout << "corner = " << params.corner << "\n"
                  << "boost_width_ps = " << params.boost_width_ps.at(options.release) << "\n"
                  << "boost_up = " << launched_v(params.vdd, boosted.pullup) / main_up << "\n"
                  << "boost_down = " << launched_v(params.vdd, boosted.pulldown) / main_down << "\n"
                  << "main_up_v = " << main_up << "\n"
                  << "main_down_v = " << main_down << "\n"
                  << "sample_ps = " << sample_ps << "\n"
                  << "samples = " << samples << "\n";
    } catch (const std::exception& error) {
        std::cerr << "tx_reference: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
