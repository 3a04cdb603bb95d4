// Write preamble: DQS driven low before each burst's first strobe edge, as the bench DRAM sees it
#include <array>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include "Vdobbit_byte.h"
#include "Vdobbit_phy.h"
#include "byte_link.hpp"
#include "link.hpp"
#include "training.hpp"

using namespace dobbit;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

std::string text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", value);
    return buffer;
}

// one burst start: low slots from first_low, then a rising strobe at edge
void burst(PreambleWatch& watch, double first_low, double edge)
{
    for (double t = first_low; t < edge - 1.0; t += ui_ps)
        watch.slot(t, 0, 1, true, ui_ps);
    watch.slot(edge, 1, 1, true, ui_ps);
    watch.slot(edge + ui_ps, 0, 1, false, ui_ps);
}

void watch_cases()
{
    // enable 2.5 ns before the first strobe bit: 4 UI
    {
        PreambleWatch watch;
        check(watch.shortest_ui() < 0.0, "no preamble before the first burst");
        watch.enable(1000.0);
        watch.slot(500.0, 0, 0, true, ui_ps);
        burst(watch, 1000.0 + 0.4 * ui_ps, 3500.0);
        check(std::abs(watch.shortest_ui() - 4.0) < 1e-9,
              "enable to the first strobe bit, 4 UI (" + text(watch.shortest_ui()) + ")");
    }

    // the driver stayed on from an earlier burst, so the low time starts after its last high bit
    {
        PreambleWatch watch;
        watch.enable(-10000.0);
        watch.slot(0.0, 1, 1, false, ui_ps);
        burst(watch, ui_ps, 3.0 * ui_ps);
        check(std::abs(watch.shortest_ui() - 2.0) < 1e-9,
              "low from the end of the last high bit, 2 UI (" + text(watch.shortest_ui()) + ")");
    }

    // a driver that comes on with the first strobe bit gives no preamble at all
    {
        PreambleWatch watch;
        watch.slot(0.0, 0, 0, true, ui_ps);
        watch.enable(ui_ps);
        watch.slot(ui_ps, 1, 1, true, ui_ps);
        check(watch.shortest_ui() == 0.0, "no low strobe before the edge, 0 UI (" + text(watch.shortest_ui()) + ")");
    }

    // the shortest of two bursts, in both orders
    for (int order = 0; order < 2; ++order) {
        PreambleWatch watch;
        double start = 0.0;
        for (double length : order ? std::array<double, 2>{4.0, 2.5} : std::array<double, 2>{2.5, 4.0}) {
            watch.slot(start, 0, 0, true, ui_ps);
            watch.enable(start + ui_ps);
            burst(watch, start + ui_ps, start + ui_ps + length * ui_ps);
            watch.slot(start + (length + 3.0) * ui_ps, 0, 0, true, ui_ps);
            start += 40.0 * ui_ps;
        }
        check(std::abs(watch.shortest_ui() - 2.5) < 1e-9,
              "the shorter of 2.5 and 4 UI, order " + std::to_string(order) + " (" + text(watch.shortest_ui()) + ")");
    }

    // a seamless burst carries straight on and counts no preamble
    {
        PreambleWatch watch;
        watch.enable(0.0);
        burst(watch, 0.0, 3.0 * ui_ps);
        watch.slot(5.0 * ui_ps, 1, 1, false, ui_ps);
        check(std::abs(watch.shortest_ui() - 3.0) < 1e-9, "a seamless edge is not a preamble (" + text(watch.shortest_ui()) + ")");
    }
}

// a trained single bit and a byte on a corner's parameter file
void corner_case(const std::string& corner)
{
    Params p;
    try {
        p = Params::read("../tests/cases/params_" + corner + ".txt");
    } catch (const std::exception& error) {
        check(false, corner + ": " + error.what());
        return;
    }
    const std::array<uint16_t, 4> words{0x1234, 0xfedc, 0x0f0f, 0xa5c3};

    Link link(p);
    link.reset();
    TrainingResult result = train(link);
    check(result.ok, corner + ": training closes (" + result.message + ")");
    link.run_cycles(8);
    std::size_t first = link.writes().size();
    link.write_burst(words);
    link.run_until([&] { return link.writes().size() > first && link.writes().back().complete; }, 40);
    check(link.writes().size() > first && link.writes().back().captured == words,
          corner + ": the DRAM keeps the burst written");
    double preamble = link.shortest_preamble_ui();
    check(preamble >= 2.0, corner + ": write preamble at least 2 UI (" + text(preamble) + ")");
    std::printf("%s: write preamble %.2f UI\n", corner.c_str(), preamble);

    // the byte with its DQS write delay at both ends of its range
    for (int code : {0, 63}) {
        ByteLink byte(p, ByteSetup{});
        byte.reset();
        byte.write_register(byte_reg::dqs_write, code);
        byte.run_cycles(40);
        check(byte.dqs_write_code() == code, corner + ": DQS write code " + std::to_string(code) + " applied");
        ByteWords data{};
        data.fill(words);
        byte.write_burst(data);
        byte.run_cycles(30);
        double byte_preamble = byte.shortest_preamble_ui();
        check(byte_preamble >= 2.0, corner + ": byte write preamble at DQS code " + std::to_string(code) +
                                        " at least 2 UI (" + text(byte_preamble) + ")");
    }
}

}  // namespace

int main()
{
    watch_cases();
    for (const char* corner : {"tt_25c_1v80", "ss_125c_1v71", "ff_m40c_1v89"})
        corner_case(corner);

    bool refused = false;
    try {
        Params::read("../tests/cases/params_nokit_25c_1v80.txt");
    } catch (const std::exception&) {
        refused = true;
    }
    check(refused, "a missing parameter file is refused");

    std::printf("test_preamble: %d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
