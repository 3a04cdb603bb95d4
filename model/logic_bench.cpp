// Self-checking bench of the logic, closed around the link model
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <memory>
#include <random>
#include <set>
#include <string>
#include <vector>

#include "Vdobbit_byte.h"
#include "Vdobbit_phy.h"
#include "analog.hpp"
#include "byte_link.hpp"
#include "link.hpp"
#include "meas.hpp"
#include "params.hpp"
#include "training.hpp"

using namespace dobbit;

namespace {

const char* const corners[] = {"tt_25c_1v80", "ss_125c_1v71", "ff_m40c_1v89"};
constexpr int settle_cycles = 24;
constexpr int calibration_cycles = 60000;
constexpr double comparator_offset_v = 0.036;

using Words = std::array<uint16_t, 4>;

// A case named in the misses file that fails is printed as a listed miss and not counted as a
// failure; it stays in the bench, and a listed case that passes again is printed as such.
struct Tally {
    int cases = 0;
    std::vector<std::string> failed;
    std::vector<std::string> missed;
    std::vector<std::string> passed_again;
    std::set<std::string> listed;

    void record(const std::string& name, bool pass, const std::string& detail)
    {
        ++cases;
        bool known = listed.count(name) > 0;
        const char* verdict = pass ? "pass" : known ? "MISS" : "FAIL";
        std::printf("case %-40s %s  %s\n", name.c_str(), verdict, detail.c_str());
        if (!pass && known)
            missed.push_back(name);
        else if (!pass)
            failed.push_back(name);
        else if (known)
            passed_again.push_back(name);
        std::fflush(stdout);
    }
};

// one case name a line, with # comments; a missing file stops the bench
std::set<std::string> read_misses(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read the listed misses " + path);
    std::set<std::string> names;
    std::string line;
    while (std::getline(file, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos)
            continue;
        auto last = line.find_last_not_of(" \t\r");
        names.insert(line.substr(first, last - first + 1));
    }
    return names;
}

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// trim code whose leg is nearest a resistance
int nearest_code(const Table& legs, double ohm)
{
    int best = 0;
    for (int code = 1; code < 64; ++code)
        if (std::fabs(leg_ohm(legs, code) - ohm) < std::fabs(leg_ohm(legs, best) - ohm))
            best = code;
    return best;
}

Words random_words(std::mt19937& random)
{
    Words words;
    for (auto& word : words)
        word = static_cast<uint16_t>(random());
    return words;
}

std::string hex(const Words& words)
{
    return format("%04x %04x %04x %04x", words[3], words[2], words[1], words[0]);
}

// a link out of reset with the traffic-free cycles the logic needs
std::unique_ptr<Link> fresh_link(const Params& params, const LinkOptions& options = {})
{
    auto link = std::make_unique<Link>(params, options);
    link->reset();
    link->run_cycles(settle_cycles);
    return link;
}

// CTRL calibrate, then STATUS done with busy low
int calibrate(Link& link)
{
    link.write_register(reg::ctrl, reg::ctrl_calibrate | reg::ctrl_boost);
    link.cycle(1).reg_addr = reg::status;
    link.run_cycles(4);
    auto& top = link.top();
    bool finished = link.run_until([&] {
        return (top.reg_rdata & reg::status_done) && !(top.reg_rdata & reg::status_busy);
    }, calibration_cycles);
    return finished ? top.reg_rdata : -1;
}

// a write then a read of the same words; false when fewer than four words came back
bool round_trip(Link& link, const Words& sent, Words& got)
{
    link.write_burst(sent);
    link.run_cycles(14);
    std::size_t before = link.read_words().size();
    link.read_burst();
    link.run_cycles(40);
    const auto& words = link.read_words();
    if (words.size() < before + 4)
        return false;
    for (int k = 0; k < 4; ++k)
        got[k] = words[before + k].data;
    link.clear_history();
    return true;
}

// bursts of random data; counts wrong bits overall and in the last byte of each burst
struct Traffic {
    int bursts = 0, wrong_bits = 0, wrong_last_byte = 0, missing = 0;
    std::string first_error;
};

Traffic run_traffic(Link& link, int bursts, unsigned seed)
{
    std::mt19937 random(seed);
    Traffic traffic;
    for (int b = 0; b < bursts; ++b) {
        Words sent = random_words(random), got{};
        ++traffic.bursts;
        if (!round_trip(link, sent, got)) {
            ++traffic.missing;
            continue;
        }
        for (int k = 0; k < 4; ++k)
            traffic.wrong_bits += __builtin_popcount(sent[k] ^ got[k]);
        traffic.wrong_last_byte += __builtin_popcount((sent[3] ^ got[3]) & 0xFF00);
        if (sent != got && traffic.first_error.empty())
            traffic.first_error = "sent " + hex(sent) + " read " + hex(got);
    }
    return traffic;
}

std::string describe(const Codes& c)
{
    return format("p %d n %d rel %d dly %d vref %d gate %d.%d.%d rdlat %d.%d", c.pcode, c.ncode,
                  c.release, c.dly, c.vref, c.gate_coarse, c.gate_half, c.gate_phase,
                  c.rdlat_offset, c.rdlat_slip);
}

// training ok, codes printed, and a few bursts read right
bool train_and_check(Link& link, std::string& detail, Codes* codes_out = nullptr, int bursts = 8)
{
    TrainingResult result = train(link);
    if (!result.ok) {
        detail = result.message + format(" (status %02x)", result.status);
        return false;
    }
    Codes codes = applied_codes(link);
    if (codes_out)
        *codes_out = codes;
    Traffic traffic = run_traffic(link, bursts, 7);
    detail = describe(codes) + format(", %d bursts, %d wrong bits", traffic.bursts, traffic.wrong_bits);
    if (traffic.missing)
        detail += format(", %d reads short", traffic.missing);
    if (!traffic.first_error.empty())
        detail += ", " + traffic.first_error;
    return traffic.wrong_bits == 0 && traffic.missing == 0;
}

// calibration and training on one corner's block figures
void corner_case(Tally& tally, const std::string& corner, const std::string& path)
{
    std::string name = "calibrate and train " + corner;
    Params params;
    try {
        params = Params::read(path);
    } catch (const std::exception& problem) {
        tally.record(name, false, problem.what());
        return;
    }
    auto link = fresh_link(params);
    std::string detail;
    Codes codes{};
    bool pass = train_and_check(*link, detail, &codes);

    // the comparator decides at vdd/2, so the pull-up matches rzq and the pull-down the pull-up
    int pcode = nearest_code(params.leg_pullup, 200.0);
    int ncode = nearest_code(params.leg_pulldown, leg_ohm(params.leg_pullup, codes.pcode));
    bool codes_near = std::abs(codes.pcode - pcode) <= 1 && std::abs(codes.ncode - ncode) <= 1;
    detail += format(", nearest codes %d %d", pcode, ncode);
    if (codes.release >= 0 && codes.release < static_cast<int>(params.boost_width_ps.size())) {
        double width = params.boost_width_ps[codes.release];
        detail += width < 0.0 ? std::string(", no boost release measured at that code")
                              : format(", boost width %.2f UI", width / ui_ps);
    }
    tally.record(name, pass && codes_near, detail);
}

// no resistor: time-out, flag, and the codes left at their reset values
void missing_resistor_case(Tally& tally, const Params& params)
{
    auto link = fresh_link(params);
    link->set_rzq(0.0);
    int status = calibrate(*link);
    int pcode = link->read_register(reg::pcode), ncode = link->read_register(reg::ncode);
    int p = link->top().p, n = link->top().n;
    bool pass = status >= 0 && (status & reg::status_zq_timeout) && pcode == 32 && ncode == 32
                && p == 32 && n == 32;
    tally.record("missing resistor", pass,
                 format("status %02x, PCODE %d NCODE %d, p %d n %d", status, pcode, ncode, p, n));
}

// a comparator offset of 3 sigma moves the codes by at most one step
void offset_cases(Tally& tally, const Params& params)
{
    int codes[3][2] = {};
    int status[3] = {};
    const double offsets[3] = {0.0, comparator_offset_v, -comparator_offset_v};
    for (int k = 0; k < 3; ++k) {
        auto link = fresh_link(params);
        link->set_zq_offset(offsets[k]);
        status[k] = calibrate(*link);
        codes[k][0] = link->top().p;
        codes[k][1] = link->top().n;
    }
    for (int k = 1; k < 3; ++k) {
        bool pass = status[k] >= 0 && !(status[k] & reg::status_zq_timeout) && status[0] >= 0
                    && !(status[0] & reg::status_zq_timeout)
                    && std::abs(codes[k][0] - codes[0][0]) <= 1 && std::abs(codes[k][1] - codes[0][1]) <= 1;
        tally.record(format("comparator offset %+.0f mV", offsets[k] * 1e3), pass,
                     format("codes %d %d, without offset %d %d", codes[k][0], codes[k][1], codes[0][0],
                            codes[0][1]));
    }
}

// read arrival swept over 5 ns: training finds a gate position at every step
void arrival_cases(Tally& tally, const Params& params)
{
    LinkOptions defaults;
    for (int step = 0; step <= 8; ++step) {
        LinkOptions options;
        options.dram_read_delay_ps = defaults.dram_read_delay_ps + step * 625.0;
        auto link = fresh_link(params, options);
        std::string detail;
        bool pass = train_and_check(*link, detail, nullptr, 4);
        tally.record(format("read arrival +%d ps", step * 625), pass, detail);
    }
}

// two reads five wclk cycles apart, so the second gate opens 15 UI after the first closes
void close_reads_case(Tally& tally, Link& link)
{
    std::mt19937 random(11);
    Words first = random_words(random), second = random_words(random);
    link.clear_history();
    link.set_dram_memory(first);
    int rxen_drops = 0, last_rxen = link.top().rxen;
    bool watching = true;
    link.on_wclk.push_back([&](Link& l) {
        if (watching && last_rxen && !l.top().rxen)
            ++rxen_drops;
        last_rxen = l.top().rxen;
    });
    std::size_t before = link.read_words().size();
    link.read_burst(0);
    link.run_cycles(5);
    link.set_dram_memory(second);
    link.read_burst(0);
    link.run_cycles(50);
    watching = false;
    link.on_wclk.clear();

    const auto& words = link.read_words();
    Words got_first{}, got_second{};
    bool complete = words.size() >= before + 8;
    if (complete)
        for (int k = 0; k < 4; ++k) {
            got_first[k] = words[before + k].data;
            got_second[k] = words[before + 4 + k].data;
        }
    bool pass = complete && got_first == first && got_second == second && rxen_drops == 1;
    tally.record("two reads 5 wclk apart", pass,
                 format("rxen drops %d (1 expected), ", rxen_drops) + "first " + hex(got_first)
                     + " second " + hex(got_second));
    link.clear_history();
}

// codes written in the middle of a write and of a read reach the outputs only once idle
void code_during_burst_case(Tally& tally, Link& link)
{
    std::mt19937 random(13);
    auto& top = link.top();
    int dly_before = top.c, vref_before = top.v;
    int dly_after = dly_before ^ 0x20, vref_after = vref_before ^ 0x01;
    int moved_under_oe = 0, moved_under_read = 0;
    bool dly_applied = false, vref_applied = false;

    link.on_wclk.push_back([&](Link& l) {
        if (l.top().oe && l.top().c != dly_before)
            ++moved_under_oe;
        if ((l.top().gate || l.top().rxen) && l.top().v != vref_before)
            ++moved_under_read;
    });

    link.write_burst(random_words(random));
    link.write_register(reg::dly, dly_after, 2);
    link.run_cycles(14);
    dly_applied = top.c == dly_after;
    link.write_register(reg::dly, dly_before);
    link.run_cycles(4);

    // the read's gate opens a few cycles after rd_cmd; the write lands while rxen is up
    link.read_burst(0);
    link.write_register(reg::vref, vref_after, 3);
    link.run_cycles(40);
    vref_applied = top.v == vref_after;
    link.on_wclk.clear();
    link.write_register(reg::vref, vref_before);
    link.run_cycles(6);
    link.clear_history();

    bool pass = moved_under_oe == 0 && moved_under_read == 0 && dly_applied && vref_applied;
    tally.record("code written during a burst", pass,
                 format("dly moved under oe %d times, vref moved during the read %d times, "
                        "applied afterwards: dly %s, vref %s",
                        moved_under_oe, moved_under_read, dly_applied ? "yes" : "no",
                        vref_applied ? "yes" : "no"));
}

// with the PRBS generator running, a read sees din still and the boost disabled
void prbs_read_case(Tally& tally, Link& link)
{
    link.write_register(reg::ctrl, reg::ctrl_prbs | reg::ctrl_boost);
    link.write_register(reg::errcnt, 0, 1);
    link.run_cycles(4);
    int boost_during_read = 0, din_moves = 0, samples = 0;
    int last_d = -1;
    link.on_wclk.push_back([&](Link& l) {
        bool reading = l.top().rxen || l.top().term;
        if (!reading || l.top().oe) {
            last_d = -1;
            return;
        }
        ++samples;
        if (l.top().en)
            ++boost_during_read;
        int d = l.top().d;
        if ((d != 0x00 && d != 0xFF) || (last_d >= 0 && d != last_d))
            ++din_moves;
        last_d = d;
    });
    for (int b = 0; b < 6; ++b) {
        link.write_burst({0, 0, 0, 0});
        link.run_cycles(14);
        link.read_burst();
        link.run_cycles(40);
    }
    link.on_wclk.clear();
    link.clear_history();
    int errors = link.read_register(reg::errcnt);
    int status = link.read_register(reg::status);
    link.write_register(reg::ctrl, reg::ctrl_boost);
    link.run_cycles(4);
    bool pass = samples > 0 && boost_during_read == 0 && din_moves == 0 && errors == 0
                && (status & reg::status_prbs_lock);
    tally.record("read while PRBS runs", pass,
                 format("%d samples in reads, en high %d, din moved %d, PRBS errors %d, lock %d",
                        samples, boost_during_read, din_moves, errors,
                        (status & reg::status_prbs_lock) ? 1 : 0));
}

// a bit flipped in the DRAM is counted by the PRBS checker
void prbs_error_case(Tally& tally, Link& link)
{
    link.write_register(reg::ctrl, reg::ctrl_prbs | reg::ctrl_boost);
    link.write_register(reg::errcnt, 0, 1);
    link.run_cycles(4);
    link.write_burst({0, 0, 0, 0});
    link.run_cycles(14);
    link.read_burst();
    link.run_cycles(40);
    int clean = link.read_register(reg::errcnt);

    // bit 40 is checked against bits 33 and 34, and checks bits 46 and 47 in turn
    Words memory = link.dram_memory();
    memory[2] ^= 1u << 8;
    link.set_dram_memory(memory);
    link.read_burst();
    link.run_cycles(40);
    int errors = link.read_register(reg::errcnt);
    int status = link.read_register(reg::status);
    link.write_register(reg::ctrl, reg::ctrl_boost);
    link.run_cycles(4);
    link.clear_history();
    bool pass = clean == 0 && errors == 3 && !(status & reg::status_prbs_lock);
    tally.record("PRBS error caught", pass,
                 format("errors %d before and %d after one flipped bit (3 expected), lock %d", clean,
                        errors, (status & reg::status_prbs_lock) ? 1 : 0));
}

// wclk at other phases against clk200: the take edge found after reset must work at each
void wclk_phase_cases(Tally& tally, const Params& params)
{
    for (double phase : {0.0, 2500.0, 3750.0, 6250.0}) {
        LinkOptions options;
        options.wclk_phase_ps = phase;
        auto link = fresh_link(params, options);
        std::string detail;
        bool pass = train_and_check(*link, detail, nullptr, 4);
        tally.record(format("wclk phase %.0f ps", phase), pass, detail);
    }
}

// a read that never arrives: training stops at the gate step with a flag, it does not hang
void no_read_case(Tally& tally, const Params& params)
{
    LinkOptions options;
    options.dram_read_delay_ps = 400000.0;
    auto link = fresh_link(params, options);
    TrainingResult result = train(*link);
    int step = result.status >= 0 ? (result.status >> 5) & 7 : -1;
    bool pass = !result.ok && (result.status & reg::status_done) && step == 3;
    tally.record("read that never arrives", pass,
                 format("status %02x after %ld cycles: %s", result.status, result.cycles,
                        result.message.c_str()));
}

// the last byte of every burst through the FIFO
void last_byte_case(Tally& tally, Link& link)
{
    Traffic traffic = run_traffic(link, 200, 17);
    bool pass = traffic.missing == 0 && traffic.wrong_bits == 0 && traffic.wrong_last_byte == 0;
    tally.record("last byte through the FIFO", pass,
                 format("%d bursts, %d wrong bits, %d in the last bytes, %d short", traffic.bursts,
                        traffic.wrong_bits, traffic.wrong_last_byte, traffic.missing)
                     + (traffic.first_error.empty() ? "" : ", " + traffic.first_error));
}

// training on the ff delay table of every code from the dly bench, then on the same table with
// a 1 ps backward step every fourth code (the line has had such steps at ff)
void delay_table_cases(Tally& tally, const std::string& path, const std::string& table_path)
{
    std::string name = "training on the measured ff delay table";
    Params params;
    try {
        ParamFile file = ParamFile::read(path);
        ParamFile table = ParamFile::read(table_path);
        file.set("dly_codes", table.text("dly_codes"));
        file.set("dly_delay_ps", table.text("dly_delay_ps"));
        params = Params::from(file);
        if (params.dly.x.size() != 128)
            throw std::runtime_error(table_path + " does not hold all 128 codes");
    } catch (const std::exception& problem) {
        tally.record(name, false, problem.what());
        tally.record("ff delay table with backward steps", false, problem.what());
        return;
    }

    auto run = [&](const Params& table_params, Codes& codes) {
        int backward = 0;
        for (std::size_t k = 1; k < table_params.dly.y.size(); ++k)
            backward += table_params.dly.y[k] < table_params.dly.y[k - 1];
        auto link = fresh_link(table_params);
        std::string detail;
        bool pass = train_and_check(*link, detail, &codes, 32);
        detail += format(", %d backward steps in the table, delay at the trained code %.0f ps", backward,
                         DelayLine(table_params.dly).delay_ps(codes.dly));
        return std::make_pair(pass, detail);
    };

    Codes plain{}, stepped{};
    auto [plain_pass, plain_detail] = run(params, plain);
    tally.record(name, plain_pass, plain_detail);

    Params backward = params;
    DelayLine measured(params.dly);
    backward.dly.x.clear();
    backward.dly.y.clear();
    for (int code = 0; code < 128; ++code) {
        backward.dly.x.push_back(code);
        double delay = measured.delay_ps(code);
        if (code % 4 == 3)
            delay = measured.delay_ps(code - 1) - 1.0;
        backward.dly.y.push_back(delay);
    }
    auto [stepped_pass, stepped_detail] = run(backward, stepped);
    bool near = std::abs(stepped.dly - plain.dly) <= 3;
    tally.record("ff delay table with backward steps", stepped_pass && near,
                 stepped_detail + format(", %d codes from the plain table's choice", stepped.dly - plain.dly));
}

// byte lane: a trained byte, then random bursts on all eight bits
struct ByteTraffic {
    std::array<int, byte_bits> wrong{};
    int missing = 0;
};

// write and read back one burst a call of make_words, and count the wrong bits of each DQ
ByteTraffic run_byte_bursts(ByteLink& link, int bursts, const std::function<ByteWords(int)>& make_words)
{
    ByteTraffic traffic;
    for (int b = 0; b < bursts; ++b) {
        ByteWords sent = make_words(b);
        link.write_burst(sent);
        link.run_cycles(14);
        std::size_t before = link.read_words().size();
        link.read_burst();
        link.run_cycles(40);
        const auto& words = link.read_words();
        if (words.size() < before + 4) {
            ++traffic.missing;
            continue;
        }
        for (int w = 0; w < 4; ++w)
            for (int k = 0; k < byte_bits; ++k)
                traffic.wrong[k] += __builtin_popcount(static_cast<unsigned>(words[before + w].data[k] ^ sent[k][w]));
        link.clear_history();
    }
    return traffic;
}

ByteTraffic run_byte_traffic(ByteLink& link, int bursts, unsigned seed)
{
    std::mt19937 random(seed);
    return run_byte_bursts(link, bursts, [&random](int) {
        ByteWords sent{};
        for (auto& words : sent)
            words = random_words(random);
        return sent;
    });
}

std::string describe(const ByteTraining& trained, const ByteTraffic& traffic)
{
    std::string codes, write_codes, wrong;
    for (int k = 0; k < byte_bits; ++k) {
        codes += format("%s%d", k ? " " : "", trained.codes[k]);
        write_codes += format("%s%d", k ? " " : "", trained.write_codes[k]);
        wrong += format("%s%d", k ? " " : "", traffic.wrong[k]);
    }
    return format("status %02x, deskew time-outs %02x, codes %s, write time-outs %02x, write codes %s, DQS %d, "
                  "wrong bits %s",
                  trained.status, trained.timeouts, codes.c_str(), trained.write_timeouts, write_codes.c_str(),
                  trained.dqs_code, wrong.c_str())
           + (trained.write_failed ? format(", write failed %d", trained.write_failed) : std::string())
           + (traffic.missing ? format(", %d reads short", traffic.missing) : std::string());
}

// PRBS7 bursts on all eight bits, each bit 17 bits further into the sequence, as in the long run
ByteTraffic run_byte_prbs(ByteLink& link, int bursts)
{
    static const std::string stream = meas::prbs7(127);
    return run_byte_bursts(link, bursts, [](int b) {
        ByteWords sent{};
        for (int k = 0; k < byte_bits; ++k)
            for (int i = 0; i < 64; ++i)
                if (stream[(b * 64 + 17 * k + i) % 127] == '1')
                    sent[k][i / 16] |= 1u << (i % 16);
        return sent;
    });
}

// With the stated board skews every bit trains, each code is within two of the code that lines
// its arrival up with the latest bit's, and random bursts come back right on every bit.
void byte_skew_case(Tally& tally, const std::string& corner, const std::string& path)
{
    std::string name = "byte lane with the stated board skews, " + corner;
    Params params;
    try {
        params = Params::read(path);
    } catch (const std::exception& problem) {
        tally.record(name, false, problem.what());
        return;
    }
    ByteSetup setup;
    ByteLink link(params, setup);
    link.reset();
    link.run_cycles(settle_cycles);
    ByteTraining trained = train_byte(link);
    ByteTraffic traffic = run_byte_traffic(link, 16, 23);

    double latest = *std::max_element(setup.board_skew_ps.begin(), setup.board_skew_ps.end());
    int far = 0;
    std::string ideal;
    for (int k = 0; k < byte_bits; ++k) {
        double code = (latest - setup.board_skew_ps[k]) / setup.deskew_step_ps;
        far = std::max(far, static_cast<int>(std::ceil(std::fabs(trained.codes[k] - code))));
        ideal += format("%s%.1f", k ? " " : "", code);
    }
    int wrong = 0;
    for (int count : traffic.wrong)
        wrong += count;
    bool pass = trained.ok && trained.timeouts == 0 && far <= 2 && wrong == 0 && traffic.missing == 0;
    tally.record(name, pass,
                 describe(trained, traffic) + ", ideal codes " + ideal);
}

// One bit beyond what the deskew can take out: only that bit's time-out is flagged, training
// ends with done, and the other seven bits still read right.
void byte_beyond_case(Tally& tally, const Params& params, int bit, double skew_ps)
{
    ByteSetup setup;
    setup.board_skew_ps[bit] = skew_ps;
    ByteLink link(params, setup);
    link.reset();
    link.run_cycles(settle_cycles);
    ByteTraining trained = train_byte(link);
    ByteTraffic traffic = run_byte_traffic(link, 8, 29);

    int others = 0;
    for (int k = 0; k < byte_bits; ++k)
        if (k != bit)
            others += traffic.wrong[k];
    bool pass = (trained.status & reg::status_done) && (trained.status & reg::status_train_timeout)
                && trained.timeouts == (1 << bit) && !trained.deskew_failed && trained.write_timeouts == (1 << bit)
                && !trained.write_failed && others == 0 && traffic.missing == 0;
    tally.record(format("byte lane with DQ%d at %+.0f ps", bit, skew_ps), pass, describe(trained, traffic));
}

// With the stated board skews the write deskew trains every bit, PRBS7 comes back right, and each
// bit's worst write margin at the DRAM is larger than with the write codes put back to 0.
void byte_write_case(Tally& tally, const std::string& corner, const std::string& path)
{
    std::string name = "byte write deskew with the stated skews, " + corner;
    Params params;
    try {
        params = Params::read(path);
    } catch (const std::exception& problem) {
        tally.record(name, false, problem.what());
        return;
    }
    ByteSetup setup;
    ByteLink link(params, setup);
    link.reset();
    link.run_cycles(settle_cycles);
    ByteTraining trained = train_byte(link);
    constexpr int bursts = 32;
    link.reset_margins();
    ByteTraffic traffic = run_byte_prbs(link, bursts);
    auto after = link.margins();

    for (int k = 0; k < byte_bits; ++k)
        link.write_register(byte_reg::write_first + k, 0, k);
    link.write_register(byte_reg::dqs_write, 0, byte_bits);
    link.run_cycles(byte_bits + 8);
    link.reset_margins();
    ByteTraffic untrained = run_byte_prbs(link, bursts);
    auto before = link.margins();

    int wrong = 0;
    for (int count : traffic.wrong)
        wrong += count;
    std::string margins, worse;
    for (int k = 0; k < byte_bits; ++k) {
        margins += format("%s%.1f>%.1f", k ? " " : "", before[k].worst_write_mv, after[k].worst_write_mv);
        if (!(after[k].worst_write_mv > before[k].worst_write_mv))
            worse += format(" DQ%d", k);
    }
    bool pass = trained.ok && trained.write_timeouts == 0 && !trained.write_failed && wrong == 0
                && traffic.missing == 0 && untrained.missing == 0 && worse.empty();
    tally.record(name, pass,
                 describe(trained, traffic) + ", write margin mV untrained>trained " + margins
                     + (worse.empty() ? std::string() : ", not improved on" + worse));
}

// read arrival swept over 5 ns: the deskew moves the strobe after the read offset is set, and
// the offset must hold at every arrival
void byte_arrival_case(Tally& tally, const Params& params)
{
    LinkOptions defaults;
    std::string failed_at;
    for (int step = 0; step <= 8; ++step) {
        LinkOptions options;
        options.dram_read_delay_ps = defaults.dram_read_delay_ps + step * 625.0;
        ByteLink link(params, ByteSetup{}, options);
        link.reset();
        link.run_cycles(settle_cycles);
        ByteTraining trained = train_byte(link);
        ByteTraffic traffic = run_byte_traffic(link, 4, 31);
        int wrong = 0;
        for (int count : traffic.wrong)
            wrong += count;
        if (!trained.ok || wrong || traffic.missing)
            failed_at += format(" +%d ps (%s)", step * 625, describe(trained, traffic).c_str());
    }
    tally.record("byte lane at read arrivals +0 to +5000 ps", failed_at.empty(),
                 failed_at.empty() ? "9 arrivals trained, 4 bursts right at each" : "failed at" + failed_at);
}

// PRBS mode on the byte: every bit locks, then one bit flipped in DQ6's memory is counted by
// DQ6's checker alone, three times as on the single bit
void byte_prbs_case(Tally& tally, const Params& params)
{
    ByteSetup setup;
    ByteLink link(params, setup);
    link.reset();
    link.run_cycles(settle_cycles);
    ByteTraining trained = train_byte(link);
    link.write_register(reg::ctrl, reg::ctrl_prbs | reg::ctrl_boost);
    link.write_register(reg::errcnt, 0, 1);
    link.run_cycles(4);
    for (int b = 0; b < 4; ++b) {
        link.write_burst({});
        link.run_cycles(14);
        link.read_burst();
        link.run_cycles(40);
    }
    int clean = link.read_register(reg::errcnt);
    int locked = link.read_register(reg::status) & reg::status_prbs_lock;

    ByteWords memory = link.dram_memory();
    memory[6][2] ^= 1u << 8;
    link.set_dram_memory(memory);
    link.read_burst();
    link.run_cycles(40);
    int total = link.read_register(reg::errcnt);
    std::string counts;
    bool only_dq6 = true;
    for (int k = 0; k < byte_bits; ++k) {
        int count = link.read_register(byte_reg::errcnt_first + k);
        counts += format("%s%d", k ? " " : "", count);
        only_dq6 = only_dq6 && count == (k == 6 ? 3 : 0);
    }
    link.write_register(reg::ctrl, reg::ctrl_boost);
    link.run_cycles(4);
    link.clear_history();
    bool pass = trained.ok && clean == 0 && locked && total == 3 && only_dq6;
    tally.record("byte PRBS error caught on its bit", pass,
                 format("errors %d before and %d after one flipped bit of DQ6 (3 expected), lock %d, "
                        "per bit %s",
                        clean, total, locked ? 1 : 0, counts.c_str()));
}

}  // namespace

int main(int argc, char** argv)
{
    std::string cases_dir = argc > 1 ? argv[1] : "tests/cases";
    auto corner_path = [&](const std::string& corner) { return cases_dir + "/params_" + corner + ".txt"; };
    Tally tally;
    try {
        tally.listed = read_misses(cases_dir + "/logic_misses.txt");
    } catch (const std::exception& problem) {
        std::fprintf(stderr, "logic_bench: %s\n", problem.what());
        return 2;
    }

    for (const char* corner : corners)
        corner_case(tally, corner, corner_path(corner));

    Params typical;
    bool have_typical = true;
    try {
        typical = Params::read(corner_path(corners[0]));
    } catch (const std::exception& problem) {
        have_typical = false;
        tally.record("typical parameters for the remaining cases", false, problem.what());
    }

    if (have_typical) {
        missing_resistor_case(tally, typical);
        offset_cases(tally, typical);
        arrival_cases(tally, typical);
        no_read_case(tally, typical);
        wclk_phase_cases(tally, typical);

        auto link = fresh_link(typical);
        TrainingResult result = train(*link);
        if (!result.ok) {
            tally.record("training for the traffic cases", false, result.message);
        } else {
            close_reads_case(tally, *link);
            code_during_burst_case(tally, *link);
            prbs_read_case(tally, *link);
            prbs_error_case(tally, *link);
            last_byte_case(tally, *link);
        }
    }

    delay_table_cases(tally, corner_path(corners[2]), cases_dir + "/dly_ff_m40c_1v89.txt");

    for (const char* corner : corners)
        byte_skew_case(tally, corner, corner_path(corner));
    for (const char* corner : corners)
        byte_write_case(tally, corner, corner_path(corner));
    if (have_typical) {
        byte_beyond_case(tally, typical, 5, -400.0);
        byte_beyond_case(tally, typical, 2, 350.0);
        byte_arrival_case(tally, typical);
        byte_prbs_case(tally, typical);
    }

    for (const auto& name : tally.failed)
        std::printf("failed: %s\n", name.c_str());
    for (const auto& name : tally.missed)
        std::printf("listed miss: %s\n", name.c_str());
    for (const auto& name : tally.passed_again)
        std::printf("listed miss passes now: %s\n", name.c_str());
    std::printf("failures = %zu\n", tally.failed.size());
    std::printf("listed_misses = %zu\n", tally.missed.size());
    std::printf("cases = %d\n", tally.cases);
    return tally.failed.empty() ? 0 : 1;
}
