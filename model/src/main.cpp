// dobbit_model: reset, training through the logic's registers, long PRBS7 and latency
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "Vdobbit_phy.h"
#include "link.hpp"
#include "meas.hpp"
#include "training.hpp"
#include "figures.hpp"

using namespace dobbit;

namespace {

struct Options {
    std::string params;
    std::string out;
    long bits = 1000000;
    double rzq = 200.0;
    double read_delay = 20000.0;
    double wclk_phase = 1300.0;
    int phases = 8;
    unsigned seed = 1;
    std::vector<std::pair<std::string, std::string>> set;
};

[[noreturn]] void usage(const std::string& problem)
{
    std::cerr << "dobbit_model: " << problem << "\n"
              << "usage: dobbit_model --params FILE --out DIR [--bits N] [--rzq OHM] [--read-delay PS]\n"
              << "                    [--wclk-phase PS] [--phases N] [--seed N] [--set NAME=VALUE ...]\n";
    std::exit(2);
}

double number(const std::string& text, const std::string& what)
{
    try {
        return meas::parse_number(text, what);
    } catch (const meas::Error& error) {
        usage(error.what());
    }
}

Options parse(int argc, char** argv)
{
    Options o;
    for (int i = 1; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc)
            usage(flag + " needs a value");
        std::string value = argv[++i];
        if (flag == "--params") o.params = value;
        else if (flag == "--out") o.out = value;
        else if (flag == "--bits") o.bits = static_cast<long>(number(value, flag));
        else if (flag == "--rzq") o.rzq = number(value, flag);
        else if (flag == "--read-delay") o.read_delay = number(value, flag);
        else if (flag == "--wclk-phase") o.wclk_phase = number(value, flag);
        else if (flag == "--phases") o.phases = static_cast<int>(number(value, flag));
        else if (flag == "--seed") o.seed = static_cast<unsigned>(number(value, flag));
        else if (flag == "--set" && value.find('=') != std::string::npos)
            o.set.push_back({value.substr(0, value.find('=')), value.substr(value.find('=') + 1)});
        else usage("unknown option " + flag);
    }
    if (o.params.empty() || o.out.empty())
        usage("--params and --out are required");
    if (o.bits < 128 || o.phases < 1)
        usage("--bits must be at least 128 and --phases at least 1");
    return o;
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

std::array<uint16_t, 4> burst_words(const std::string& bits, std::size_t first)
{
    std::array<uint16_t, 4> words{};
    for (int k = 0; k < 64; ++k)
        if (bits[first + k] == '1')
            words[k / 16] |= 1u << (k % 16);
    return words;
}

int bit_errors(const std::array<uint16_t, 4>& a, const std::array<uint16_t, 4>& b)
{
    int errors = 0;
    for (int w = 0; w < 4; ++w)
        errors += __builtin_popcount(static_cast<unsigned>(a[w] ^ b[w]));
    return errors;
}

// one write burst and its read-back, ok false when either never completes
struct RoundTrip {
    bool ok = false;
    int write_errors = 0;
    int read_errors = 0;
    double write_latency_wclk = 0.0;
    double read_latency_wclk = 0.0;
    ReadBurst read;
};

RoundTrip round_trip(Link& link, const std::array<uint16_t, 4>& words)
{
    RoundTrip result;
    std::size_t writes = link.writes().size();
    link.write_burst(words);
    bool written = link.run_until([&] {
        return link.writes().size() > writes && link.writes().back().complete;
    }, 40);
    if (!written)
        return result;
    const WriteBurst& write = link.writes().back();
    result.write_errors = bit_errors(write.captured, words);
    result.write_latency_wclk = (write.first_bit_near_ps + 0.5 * ui_ps - write.request_edge_ps) / 10000.0;

    std::size_t words_before = link.read_words().size();
    std::size_t reads_before = link.reads().size();
    link.read_burst();
    bool read = link.run_until([&] { return link.read_words().size() >= words_before + 4; }, 40);
    if (!read || link.reads().size() <= reads_before)
        return result;
    result.read = link.reads()[reads_before];
    std::array<uint16_t, 4> received{};
    for (int w = 0; w < 4; ++w)
        received[w] = link.read_words()[words_before + w].data;
    result.read_errors = bit_errors(received, result.read.sent);
    double valid = link.read_words()[words_before].edge_ps;
    result.read_latency_wclk = (valid - (result.read.first_bit_pad_ps + 0.5 * ui_ps)) / 10000.0;
    result.ok = true;
    return result;
}

// every figure of a trained link, each left out when training fails
const char* const trained_figures[] = {
    "driver_pullup_ohm", "driver_pulldown_ohm", "boost_width_ui", "write_latency_wclk", "read_latency_wclk",
    "latency_wclk", "long_incomplete_bursts", "long_write_errors", "long_read_errors", "long_errors",
    "long_bits", "ber_write_log10", "ber_read_log10", "ber_log10", "model_write_eye_mv", "model_write_eye_ui",
    "model_write_eye_errors", "gate_open_ps", "gate_close_ps", "write_preamble_ui", "slicer_races", "bus_collisions",
    "bits_per_cpu_s"};

// exit status when training fails, at the trained phase or at another arrival phase, and when
// the trained link does not carry the lane's burst (no trained.txt then)
constexpr int training_failed = 3;
constexpr int no_lane_burst = 4;

}  // namespace

int main(int argc, char** argv)
{
    Options o = parse(argc, argv);
    Params params;
    try {
        ParamFile file = ParamFile::read(o.params);
        for (const auto& entry : o.set) {
            file.set(entry.first, entry.second);
            std::printf("set on the command line, not measured: %s to %s\n", entry.first.c_str(),
                        entry.second.c_str());
        }
        params = Params::from(file);
    } catch (const ParamError& error) {
        std::cerr << "dobbit_model: " << error.what() << "\n";
        return 1;
    }
    std::filesystem::create_directories(o.out);
    std::string dir = o.out + "/";
    // Results of an earlier run in the same folder must not stand in for this one's.
    for (const char* stale : {"trained.txt", "model_figures.txt", "margin_scan.csv", "vref_scan.csv",
                              "write_burst.txt"})
        std::filesystem::remove(dir + stale);

    LinkOptions link_options;
    link_options.rzq_ohm = o.rzq;
    link_options.dram_read_delay_ps = o.read_delay;
    link_options.wclk_phase_ps = o.wclk_phase;
    link_options.seed = o.seed;

    // training
    double cpu_start = cpu_seconds();
    Link link(params, link_options);
    TrainingTrace trace(dir + "training_trace.csv");
    link.on_wclk.push_back([&trace](Link& l) { trace.sample(l); });
    link.reset();
    TrainingResult trained = train(link);
    link.on_wclk.clear();
    trace.close();
    std::printf("corner: %s\n", params.corner.c_str());
    std::printf("training_cpu_s = %.2f\n", cpu_seconds() - cpu_start);
    std::printf("training_wclk = %ld\n", trained.cycles);
    std::printf("training_ok = %d\n", trained.ok ? 1 : 0);
    Codes codes = applied_codes(link);
    std::printf("%s: pcode %d ncode %d release %d pairs %d dly %d vref %d gate %d.%d.%d rdlat %d.%d\n",
                trained.ok ? "trained" : "codes held after the failed training", codes.pcode, codes.ncode,
                codes.release, codes.pairs, codes.dly, codes.vref, codes.gate_coarse, codes.gate_half,
                codes.gate_phase, codes.rdlat_offset, codes.rdlat_slip);
    if (params.ckdiv_delay_measured)
        std::printf("ckdiv_delay_ps = %.0f\n", params.ckdiv_delay_ps);
    else
        std::printf("ckdiv delay: not in the parameter file, clk200 rises with ck0\n");

    // Each decision must reach deser4 before outb, and clk4d must come after the deserialiser
    // outputs are valid, both counted from the clk4 edge.
    std::printf("outb_margin_ps = %.0f\n",
                params.outb_delay_ps - params.slicer_clk_to_q_ps - params.slicer_setup_ps);
    std::printf("clk4d_margin_ps = %.0f\n", params.clk4d_delay_ps - params.deser_clk_to_q_ps);

    Figures figures(dir + "model_figures.txt", "link model figures, corner " + params.corner);
    if (!trained.ok) {
        std::printf("training failed: %s\n", trained.message.c_str());
        for (const char* name : trained_figures)
            figures.missing(name, "training failed");
        figures.add("model_cpu_s", "%.2f", cpu_seconds() - cpu_start);
        return training_failed;
    }

    Impedance drive = main_impedance(params, codes.pcode, codes.ncode);
    double width = params.boost_width_ps[codes.release];
    if (width <= 0.0)
        std::printf("boost width: no release measured at code %d, held until the next edge\n", codes.release);

    // far-pad write eye of the lane's burst (PRBS7 bits 0 to 63 from seed 0x7F)
    std::string lane_bits = meas::prbs7(127);
    link.run_cycles(8);
    link.set_record_bits(true);
    link.clear_history();
    double from = link.now_ps() + 10000.0;
    link.record_far_dq(from, from + 140000.0, 1.0);
    RoundTrip lane = round_trip(link, burst_words(lane_bits, 0));
    link.run_cycles(4);
    link.set_record_bits(false);
    if (!lane.ok)
        std::printf("write eye: the lane's burst did not complete, no eye figure\n");
    double t0 = 0.0;
    int sampled = 0;
    for (const BitEvent& bit : link.bit_events())
        if (bit.kind == BitEvent::write && sampled < 64)
            t0 += bit.time_ps - (sampled++ + 0.5) * ui_ps;
    t0 /= std::max(sampled, 1);
    std::string eye_file = dir + "write_burst.txt";
    {
        std::ofstream out(eye_file);
        out << "time v(far_dq)\n";
        out.precision(12);
        for (const auto& sample : link.far_dq_record())
            out << sample.first * 1e-12 << " " << sample.second << "\n";
    }
    meas::EyeResult eye;
    if (lane.ok) {
        try {
            eye = meas::eye(meas::Waveform::read(eye_file), "v(far_dq)", std::to_string(0.5 * params.vdd),
                            t0 * 1e-12, ui_ps * 1e-12, lane_bits.substr(0, 64));
        } catch (const meas::Error& error) {
            std::fprintf(stderr, "dobbit_model: write eye: %s\n", error.what());
            return 1;
        }
    }
    // gate_window leaves an edge it did not see at -+1e300
    auto gate = link.gate_window(lane.read);
    bool gate_seen = lane.ok && gate.first > -1e200 && gate.second < 1e200;

    // long PRBS7 run; the first 127 bursts, one from every start point of PRBS7, keep their
    // margin scans for the bathtubs
    link.reset_ber();
    link.set_error_rate(true);
    link.set_scan_bits(127 * 64);
    long bursts = (o.bits + 127) / 128;
    std::string stream = meas::prbs7(static_cast<std::size_t>(bursts * 64 + 64));
    long errors = 0, bits = 0, write_errors = 0, read_errors = 0, incomplete = 0;
    double worst_write = 0.0, worst_read = 0.0;
    double long_start = cpu_seconds();
    for (long b = 0; b < bursts; ++b) {
        RoundTrip trip = round_trip(link, burst_words(stream, static_cast<std::size_t>(b * 64)));
        write_errors += trip.write_errors;
        read_errors += trip.ok ? trip.read_errors : 64;
        incomplete += trip.ok ? 0 : 1;
        bits += 128;
        worst_write = std::max(worst_write, trip.write_latency_wclk);
        worst_read = std::max(worst_read, trip.read_latency_wclk);
        if (b % 64 == 63)
            link.clear_history();
    }
    errors = write_errors + read_errors;
    double long_cpu = cpu_seconds() - long_start;

    // Latency over arrival phases: the read delay across one wclk period and the wclk phase
    // across one clk200 period, with a fresh link trained at each.
    double all_write = worst_write, all_read = worst_read;
    auto phase_line = [](double wclk_phase, double read_delay, double write, double read) {
        std::printf("latency at wclk phase %.0f ps, read delay %.0f ps: write %.3f, read %.3f wclk\n",
                    wclk_phase, read_delay, write, read);
    };
    std::string latency_problem = incomplete ? "bursts of the long run did not complete" : "";
    if (latency_problem.empty())
        phase_line(o.wclk_phase, o.read_delay, worst_write, worst_read);
    bool retrain_failed = false;
    for (int k = 1; k < o.phases && latency_problem.empty(); ++k) {
        LinkOptions shifted = link_options;
        shifted.wclk_phase_ps = o.wclk_phase + k * 5000.0 / o.phases;
        shifted.dram_read_delay_ps = o.read_delay + k * 10000.0 / o.phases;
        Link other(params, shifted);
        other.reset();
        TrainingResult again = train(other);
        if (!again.ok) {
            std::printf("training failed at arrival phase %d (wclk phase %.0f ps, read delay %.0f ps): %s\n", k,
                        shifted.wclk_phase_ps, shifted.dram_read_delay_ps, again.message.c_str());
            latency_problem = "training failed at arrival phase " + std::to_string(k);
            retrain_failed = true;
            break;
        }
        double write = 0.0, read = 0.0;
        for (int b = 0; b < 4 && latency_problem.empty(); ++b) {
            RoundTrip trip = round_trip(other, burst_words(stream, static_cast<std::size_t>(b * 64)));
            if (!trip.ok || trip.write_errors + trip.read_errors)
                latency_problem = "errors at arrival phase " + std::to_string(k);
            write = std::max(write, trip.write_latency_wclk);
            read = std::max(read, trip.read_latency_wclk);
        }
        if (!latency_problem.empty())
            break;
        all_write = std::max(all_write, write);
        all_read = std::max(all_read, read);
        phase_line(shifted.wclk_phase_ps, shifted.dram_read_delay_ps, write, read);
    }

    // error-rate estimate and bathtubs
    double ber_write = link.write_ber().log10_mean();
    double ber_read = link.read_ber().log10_mean();
    double ber = std::log10(0.5 * (std::pow(10.0, ber_write) + std::pow(10.0, ber_read)));
    if (!std::isfinite(ber))
        ber = std::max(ber_write, ber_read) - std::log10(2.0);
    try {
        write_margin_scans(dir, link);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "dobbit_model: %s\n", error.what());
        return 1;
    }
    if (gate_seen)
        write_trained(dir + "trained.txt", params, codes, gate);

    std::printf("ber_assumptions: statistical eye of every bit of the long run, %.0f mV rms Gaussian noise at "
                "the DRAM's receiver and at the slicer, %.0f ps rms Gaussian jitter of the sampling strobe "
                "against its data (the launching clock's %.0f ps rms is common to DQ and DQS and drops out)\n",
                link.sigma_v() * 1e3, link.sigma_t_ps(), Link::launch_jitter_ps);
    figures.add("driver_pullup_ohm", "%.1f", drive.pullup);
    figures.add("driver_pulldown_ohm", "%.1f", drive.pulldown);
    if (width > 0.0)
        figures.add("boost_width_ui", "%.3f", width / ui_ps);
    else
        figures.missing("boost_width_ui", "no release measured at the trained code");
    if (latency_problem.empty()) {
        figures.add("write_latency_wclk", "%.3f", all_write);
        figures.add("read_latency_wclk", "%.3f", all_read);
        figures.add("latency_wclk", "%.3f", all_write + all_read);
    } else {
        for (const char* name : {"write_latency_wclk", "read_latency_wclk", "latency_wclk"})
            figures.missing(name, latency_problem);
    }
    figures.add("long_incomplete_bursts", "%.0f", incomplete);
    figures.add("long_write_errors", "%.0f", write_errors);
    figures.add("long_read_errors", "%.0f", read_errors);
    figures.add("long_errors", "%.0f", errors);
    figures.add("long_bits", "%.0f", bits);
    figures.add("ber_write_log10", "%.2f", ber_write);
    figures.add("ber_read_log10", "%.2f", ber_read);
    figures.add("ber_log10", "%.2f", ber);
    if (lane.ok) {
        figures.add("model_write_eye_mv", "%.1f", eye.height_v * 1e3);
        figures.add("model_write_eye_ui", "%.3f", eye.width_ui);
        figures.add("model_write_eye_errors", "%.0f", eye.errors);
    } else {
        for (const char* name : {"model_write_eye_mv", "model_write_eye_ui", "model_write_eye_errors"})
            figures.missing(name, "the lane's burst did not complete");
    }
    if (gate_seen) {
        figures.add("gate_open_ps", "%.0f", gate.first);
        figures.add("gate_close_ps", "%.0f", gate.second);
    } else {
        for (const char* name : {"gate_open_ps", "gate_close_ps"})
            figures.missing(name, "no gate window around the lane's read");
    }
    if (link.shortest_preamble_ui() >= 0.0)
        figures.add("write_preamble_ui", "%.2f", link.shortest_preamble_ui());
    else
        figures.missing("write_preamble_ui", "no write burst reached the bench DRAM");
    figures.add("slicer_races", "%.0f", link.slicer_races());
    figures.add("bus_collisions", "%.0f", link.collisions());
    figures.add("bits_per_cpu_s", "%.0f", bits / std::max(long_cpu, 1e-3));
    figures.add("model_cpu_s", "%.2f", cpu_seconds() - cpu_start);
    if (retrain_failed)
        return training_failed;
    return gate_seen ? 0 : no_lane_burst;
}
