// dobbit_byte_model: byte-lane training with board skews, then a long PRBS7 on all eight bits
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "Vdobbit_byte.h"
#include "byte_link.hpp"
#include "figures.hpp"
#include "meas.hpp"

using namespace dobbit;

namespace {

struct Options {
    std::string params;
    std::string out;
    long bits_per_bit = 1000000;
    double rzq = 200.0;
    double read_delay = 20000.0;
    double wclk_phase = 1300.0;
    unsigned seed = 1;
    bool write_deskew = true;
    std::vector<std::pair<int, double>> skews;
};

[[noreturn]] void usage(const std::string& problem)
{
    std::cerr << "dobbit_byte_model: " << problem << "\n"
              << "usage: dobbit_byte_model --params FILE --out DIR [--bits-per-bit N] [--skew BIT=PS ...]\n"
              << "                         [--write-deskew on|off] [--rzq OHM] [--read-delay PS] [--wclk-phase PS]\n"
              << "                         [--seed N]\n";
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
        else if (flag == "--bits-per-bit") o.bits_per_bit = static_cast<long>(number(value, flag));
        else if (flag == "--rzq") o.rzq = number(value, flag);
        else if (flag == "--read-delay") o.read_delay = number(value, flag);
        else if (flag == "--wclk-phase") o.wclk_phase = number(value, flag);
        else if (flag == "--seed") o.seed = static_cast<unsigned>(number(value, flag));
        else if (flag == "--write-deskew" && (value == "on" || value == "off")) o.write_deskew = value == "on";
        else if (flag == "--skew" && value.find('=') != std::string::npos) {
            double bit = number(value.substr(0, value.find('=')), flag);
            if (bit != std::floor(bit) || bit < 0 || bit >= byte_bits)
                usage("--skew takes a bit from 0 to 7");
            o.skews.push_back({static_cast<int>(bit), number(value.substr(value.find('=') + 1), flag)});
        }
        else usage("unknown option " + flag);
    }
    if (o.params.empty() || o.out.empty())
        usage("--params and --out are required");
    if (o.bits_per_bit < 128)
        usage("--bits-per-bit must be at least 128");
    return o;
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

// PRBS7 words of a burst; each bit starts its stream 17 bits further on, so neighbours differ
ByteWords burst_words(const std::string& stream, long burst)
{
    ByteWords words{};
    for (int k = 0; k < byte_bits; ++k)
        for (int i = 0; i < 64; ++i)
            if (stream[(burst * 64 + 17 * k + i) % 127] == '1')
                words[k][i / 16] |= 1u << (i % 16);
    return words;
}

struct Trip {
    bool ok = false;
    std::array<int, byte_bits> write_errors{}, read_errors{};
};

Trip round_trip(ByteLink& link, const ByteWords& words)
{
    Trip trip;
    std::size_t writes = link.writes().size();
    link.write_burst(words);
    bool written = link.run_until([&] {
        return link.writes().size() > writes && link.writes().back().complete;
    }, 40);
    if (!written)
        return trip;
    const ByteWrite& write = link.writes().back();
    for (int k = 0; k < byte_bits; ++k)
        for (int w = 0; w < 4; ++w)
            trip.write_errors[k] += __builtin_popcount(static_cast<unsigned>(write.captured[k][w] ^ words[k][w]));

    std::size_t words_before = link.read_words().size();
    std::size_t reads_before = link.reads().size();
    link.read_burst();
    bool read = link.run_until([&] { return link.read_words().size() >= words_before + 4; }, 40);
    if (!read || link.reads().size() <= reads_before)
        return trip;
    const ByteRead& sent = link.reads()[reads_before];
    for (int w = 0; w < 4; ++w) {
        const ByteWord& got = link.read_words()[words_before + w];
        for (int k = 0; k < byte_bits; ++k)
            trip.read_errors[k] += __builtin_popcount(static_cast<unsigned>(got.data[k] ^ sent.sent[k][w]));
    }
    trip.ok = true;
    return trip;
}

// figures of a trained byte, and of each trained bit
const char* const byte_figures[] = {
    "byte_deskew_timeouts", "byte_deskew_failed", "byte_write_deskew", "byte_write_timeouts", "byte_write_failed",
    "byte_dqs_write_code", "byte_residual_skew_ps", "byte_write_residual_skew_ps", "byte_worst_write_mv",
    "byte_worst_read_mv", "byte_incomplete_bursts", "byte_errors", "byte_bits", "byte_bits_per_bit",
    "byte_ber_log10_worst_bit", "byte_slicer_races", "byte_bits_per_cpu_s"};
const char* const bit_figures[] = {"deskew_code", "residual_ps", "write_code", "write_residual_ps",
                                   "worst_write_mv", "worst_read_mv", "errors", "bits"};

std::string bit_name(int bit, const char* figure) { return "byte_dq" + std::to_string(bit) + "_" + figure; }

// exit status when training fails, on the shared steps or on a bit's deskew
constexpr int training_failed = 3;

}  // namespace

int main(int argc, char** argv)
{
    Options o = parse(argc, argv);
    Params params;
    try {
        params = Params::read(o.params);
    } catch (const ParamError& error) {
        std::cerr << "dobbit_byte_model: " << error.what() << "\n";
        return 1;
    }
    std::filesystem::create_directories(o.out);

    ByteSetup setup;
    for (const auto& skew : o.skews) {
        setup.board_skew_ps[skew.first] = skew.second;
        std::printf("board skew of DQ%d set on the command line to %.1f ps\n", skew.first, skew.second);
    }
    LinkOptions link_options;
    link_options.rzq_ohm = o.rzq;
    link_options.dram_read_delay_ps = o.read_delay;
    link_options.wclk_phase_ps = o.wclk_phase;
    link_options.seed = o.seed;

    // training
    double cpu_start = cpu_seconds();
    ByteLink link(params, setup, link_options);
    link.reset();
    ByteTraining trained = train_byte(link);
    auto& top = link.top();
    std::printf("corner: %s\n", params.corner.c_str());
    std::printf("deskew stage: %.2f ps a code, codes 0 to %d, 0 to %.1f ps\n", setup.deskew_step_ps,
                setup.deskew_codes - 1, setup.deskew_range_ps());
    std::printf("training_cpu_s = %.2f\n", cpu_seconds() - cpu_start);
    std::printf("training_wclk = %ld\n", trained.cycles);
    std::printf("training_ok = %d\n", trained.ok ? 1 : 0);
    std::printf("trained: pcode %d ncode %d release %d dly %d vref %d, strobe delay %.0f ps\n", top.p, top.n,
                top.r, top.c, top.v, link.strobe_delay_ps());
    std::printf("write deskew: DQS code %d (%.2f ps), time-outs %02x, failed %d\n", trained.dqs_code,
                setup.write_deskew_ps(trained.dqs_code), trained.write_timeouts, trained.write_failed);

    // A shared step that fails leaves every bit untrained, so no figure of the byte is measured.
    int failed_step = trained.status >> 5;
    bool shared_failed = !(trained.status & reg::status_done) || (trained.status & reg::status_zq_timeout) ||
                         failed_step || trained.deskew_failed ||
                         (trained.write_failed & byte_reg::write_failed_no_eye);
    Figures figures(o.out + "/byte_figures.txt", "byte-lane link model figures, corner " + params.corner);
    if (shared_failed) {
        if (failed_step)
            std::printf("training failed at step %d (%s): %s\n", failed_step, step_name(failed_step).c_str(),
                        trained.message.c_str());
        else
            std::printf("training failed: %s\n", trained.message.c_str());
        figures.add("byte_training_ok", "%.0f", 0);
        for (const char* name : byte_figures)
            figures.missing(name, "training failed");
        for (int k = 0; k < byte_bits; ++k)
            for (const char* name : bit_figures)
                figures.missing(bit_name(k, name).c_str(), "training failed");
        return training_failed;
    }

    if (!trained.ok)
        std::printf("training failed: %s\n", trained.message.c_str());

    // The untrained write timing, for comparison: every write code back to 0 through the registers.
    if (!o.write_deskew) {
        for (int k = 0; k < byte_bits; ++k)
            link.write_register(byte_reg::write_first + k, 0, k);
        link.write_register(byte_reg::dqs_write, 0, byte_bits);
        link.run_cycles(byte_bits + 8);
        std::printf("write deskew codes set back to 0 for the long run\n");
    }

    // long PRBS7 run, every burst written and read back on all eight bits
    long bursts = (o.bits_per_bit + 127) / 128;
    std::string stream = meas::prbs7(127);
    std::array<long, byte_bits> write_errors{}, read_errors{};
    long incomplete = 0;
    link.reset_margins();
    double long_start = cpu_seconds();
    for (long b = 0; b < bursts; ++b) {
        Trip trip = round_trip(link, burst_words(stream, b));
        incomplete += trip.ok ? 0 : 1;
        for (int k = 0; k < byte_bits; ++k) {
            write_errors[k] += trip.write_errors[k];
            read_errors[k] += trip.ok ? trip.read_errors[k] : 64;
        }
        if (b % 64 == 63)
            link.clear_history();
    }
    double long_cpu = cpu_seconds() - long_start;

    // residual skew: each bit's arrival at its slicer against the mean of the bits that trained
    std::array<double, byte_bits> arrival{};
    double mean = 0.0;
    int trained_bits = 0;
    for (int k = 0; k < byte_bits; ++k) {
        arrival[k] = setup.board_skew_ps[k] + setup.deskew_ps(link.deskew_code(k));
        if (!(trained.timeouts >> k & 1)) {
            mean += arrival[k];
            ++trained_bits;
        }
    }
    mean /= std::max(trained_bits, 1);
    double earliest = 1e9, latest = -1e9;

    // each bit's arrival at the DRAM against its strobe, less the mean over the bits that trained
    std::array<double, byte_bits> write_arrival{};
    double write_mean = 0.0;
    int write_bits = 0;
    for (int k = 0; k < byte_bits; ++k) {
        write_arrival[k] = setup.board_skew_ps[k] + setup.write_deskew_ps(link.write_deskew_code(k)) -
                           setup.write_deskew_ps(link.dqs_write_code());
        if (!(trained.write_timeouts >> k & 1)) {
            write_mean += write_arrival[k];
            ++write_bits;
        }
    }
    write_mean /= std::max(write_bits, 1);
    double write_earliest = 1e9, write_latest = -1e9, worst_write = 1e9, worst_read = 1e9;

    std::printf("bit  skew_ps  code  deskew_ps  residual_ps  timeout  wcode  wdelay_ps  wresidual_ps  wtimeout  "
                "write_err  read_err  bits  worst_write_mv  worst_read_mv  ber_log10\n");
    long errors = 0, bits = 0;
    double worst_ber = -400.0;
    int both_bits = 0;
    for (int k = 0; k < byte_bits; ++k) {
        const BitMargins& m = link.margins()[k];
        int code = link.deskew_code(k);
        bool flagged = trained.timeouts >> k & 1;
        double residual = arrival[k] - mean;
        if (!flagged) {
            earliest = std::min(earliest, arrival[k]);
            latest = std::max(latest, arrival[k]);
        }
        int write_code = link.write_deskew_code(k);
        bool write_flagged = trained.write_timeouts >> k & 1;
        double write_residual = write_arrival[k] - write_mean;
        if (!write_flagged) {
            write_earliest = std::min(write_earliest, write_arrival[k]);
            write_latest = std::max(write_latest, write_arrival[k]);
        }
        double ber_write = m.write_ber.log10_mean(), ber_read = m.read_ber.log10_mean();
        double ber = std::log10(0.5 * (std::pow(10.0, ber_write) + std::pow(10.0, ber_read)));
        if (!std::isfinite(ber))
            ber = std::max(ber_write, ber_read) - std::log10(2.0);
        // the byte's figures cover the bits that trained both ways
        bool trained_bit = !flagged && !write_flagged;
        if (trained_bit) {
            worst_write = std::min(worst_write, m.worst_write_mv);
            worst_read = std::min(worst_read, m.worst_read_mv);
            worst_ber = std::max(worst_ber, ber);
            errors += write_errors[k] + read_errors[k];
            bits += bursts * 128;
            ++both_bits;
        }
        std::printf("DQ%d  %+7.1f  %4d  %9.2f  %+11.2f  %7d  %5d  %9.2f  %+12.2f  %8d  %9ld  %8ld  %ld  %14.1f  "
                    "%13.1f  %9.2f\n", k,
                    setup.board_skew_ps[k], code, setup.deskew_ps(code), residual, flagged ? 1 : 0, write_code,
                    setup.write_deskew_ps(write_code), write_residual, write_flagged ? 1 : 0, write_errors[k],
                    read_errors[k], bursts * 128, m.worst_write_mv, m.worst_read_mv, ber);
    }
    if (both_bits < byte_bits)
        std::printf("byte figures over the %d bits that trained both ways\n", both_bits);

    // a bit flagged alone keeps the rest trained; its own figures are left out
    auto figure = [&figures](const std::string& name, const char* format, double value) {
        figures.add(name.c_str(), format, value);
    };
    figure("byte_training_ok", "%.0f", trained.ok ? 1 : 0);
    figure("byte_deskew_timeouts", "%.0f", trained.timeouts);
    figure("byte_deskew_failed", "%.0f", trained.deskew_failed);
    figure("byte_write_deskew", "%.0f", o.write_deskew ? 1 : 0);
    figure("byte_write_timeouts", "%.0f", trained.write_timeouts);
    figure("byte_write_failed", "%.0f", trained.write_failed);
    figure("byte_dqs_write_code", "%.0f", link.dqs_write_code());
    for (int k = 0; k < byte_bits; ++k) {
        std::string bit = "byte_dq" + std::to_string(k);
        figure(bit + "_skew_ps", "%.1f", setup.board_skew_ps[k]);
        if ((trained.timeouts | trained.write_timeouts) >> k & 1) {
            for (const char* name : bit_figures)
                figures.missing(bit_name(k, name).c_str(), "its deskew training timed out");
            continue;
        }
        figure(bit + "_deskew_code", "%.0f", link.deskew_code(k));
        figure(bit + "_residual_ps", "%.2f", arrival[k] - mean);
        figure(bit + "_write_code", "%.0f", link.write_deskew_code(k));
        figure(bit + "_write_residual_ps", "%.2f", write_arrival[k] - write_mean);
        figure(bit + "_worst_write_mv", "%.1f", link.margins()[k].worst_write_mv);
        figure(bit + "_worst_read_mv", "%.1f", link.margins()[k].worst_read_mv);
        figure(bit + "_errors", "%.0f", write_errors[k] + read_errors[k]);
        figure(bit + "_bits", "%.0f", bursts * 128);
    }
    if (trained_bits)
        figure("byte_residual_skew_ps", "%.2f", latest - earliest);
    else
        figures.missing("byte_residual_skew_ps", "no bit trained its reads");
    if (write_bits)
        figure("byte_write_residual_skew_ps", "%.2f", write_latest - write_earliest);
    else
        figures.missing("byte_write_residual_skew_ps", "no bit trained its writes");
    if (both_bits) {
        figure("byte_worst_write_mv", "%.1f", worst_write);
        figure("byte_worst_read_mv", "%.1f", worst_read);
    } else {
        for (const char* name : {"byte_worst_write_mv", "byte_worst_read_mv"})
            figures.missing(name, "no bit trained both ways");
    }
    figure("byte_incomplete_bursts", "%.0f", incomplete);
    figure("byte_errors", "%.0f", errors);
    figure("byte_bits", "%.0f", bits);
    figure("byte_bits_per_bit", "%.0f", bursts * 128);
    if (both_bits)
        figure("byte_ber_log10_worst_bit", "%.2f", worst_ber);
    else
        figures.missing("byte_ber_log10_worst_bit", "no bit trained both ways");
    figure("byte_slicer_races", "%.0f", link.slicer_races());
    figure("byte_bits_per_cpu_s", "%.0f", bits / std::max(long_cpu, 1e-3));
    figure("byte_model_cpu_s", "%.2f", cpu_seconds() - cpu_start);
    return trained.ok ? 0 : training_failed;
}
