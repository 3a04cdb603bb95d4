// Link tests around the Verilated logic, on a made-up channel with a known delay
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vdobbit_phy.h"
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

// a lossless line of 1 ns behind an RC of 40 ps, as a step response per volt of source step
std::vector<double> delayed_rc(double gain, int samples)
{
    std::vector<double> step(samples, 0.0);
    for (int i = 0; i < samples; ++i) {
        double t = 5.0 * i - 1000.0;
        if (t > 0.0)
            step[i] = gain * (1.0 - std::exp(-t / 40.0));
    }
    return step;
}

Params made_up()
{
    Params p;
    p.corner = "made_up";
    p.vdd = 1.8;
    p.temp = 25;
    p.leg_pullup = {{0, 32, 63}, {330, 200, 145}};
    p.leg_pulldown = {{0, 32, 63}, {330, 200, 145}};
    p.drv_rise_ps = 80;
    p.drv_fall_ps = 80;
    p.tx_latency_ps = 5500;
    p.boost_width_ps = {450, 500, 550, 600, 650, 700, 750, 800};
    p.boost_on_ps = 150;
    p.relring_period_ps = 2400;
    p.padmon_delay_ps = 100;
    p.slicer_clk_to_q_ps = 150;
    p.slicer_setup_ps = 20;
    p.slicer_hold_ps = 10;
    p.rx_data_delay_ps = 400;
    for (int code = 0; code <= 127; code += 8)
        p.dly.x.push_back(code);
    p.dly.x.push_back(127);
    for (double code : p.dly.x)
        p.dly.y.push_back(420.0 + 1200.0 * code / 127.0);
    p.outb_delay_ps = 312;
    p.clk4_delay_ps = 150;
    p.clk4d_delay_ps = 1400;
    p.deser_clk_to_q_ps = 1220;
    p.vref_rx = {{0, 31}, {0.612, 1.17}};
    p.chan_dt_ps = 5;
    p.write_step_far = delayed_rc(0.5, 2000);
    p.read_step_near = delayed_rc(50.0 / 84.0, 2000);
    return p;
}

bool trained(Link& link)
{
    TrainingResult result = train(link);
    if (!result.ok)
        std::printf("  training: %s\n", result.message.c_str());
    return result.ok;
}

}  // namespace

int main()
{
    Params p = made_up();
    const std::array<uint16_t, 4> words{0x1234, 0xfedc, 0x0f0f, 0xa5c3};

    // training, then a write and its read-back
    {
        Link link(p);
        link.reset();
        check(trained(link), "training closes on a clean channel");
        Codes codes = applied_codes(link);
        check(std::abs(codes.pcode - 32) <= 1 && std::abs(codes.ncode - 32) <= 1,
              "calibration lands on the 200 ohm code (" + std::to_string(codes.pcode) + ", " +
                  std::to_string(codes.ncode) + ")");

        link.run_cycles(8);
        link.reset_ber();
        link.set_error_rate(true);
        link.set_scan_bits(64);
        std::size_t first = link.writes().size();
        link.write_burst(words);
        link.run_until([&] { return link.writes().size() > first && link.writes().back().complete; }, 40);
        const WriteBurst& write = link.writes().back();
        check(write.complete && write.captured == words, "the DRAM keeps the burst written");

        // bit 0 starts tx_latency after a ck0 rising edge, 2.5 to 7.5 ns after W0 - 7.5 ns + 5 ns
        double launch = write.first_bit_near_ps - p.tx_latency_ps;
        check(std::fmod(launch, 2500.0) == 0.0, "the first write bit leaves on a ck0 edge");
        double lead = write.first_bit_near_ps - write.request_edge_ps - p.tx_latency_ps;
        check(lead >= -2500.0 && lead <= 2500.0, "write launch within 2.5 ns of W0 plus tx latency");

        std::size_t before = link.read_words().size();
        link.read_burst();
        link.run_until([&] { return link.read_words().size() >= before + 4; }, 40);
        bool same = link.read_words().size() >= before + 4;
        for (int w = 0; same && w < 4; ++w)
            same = link.read_words()[before + w].data == words[w];
        check(same, "the read returns the burst written");

        // the strobe reaches the controller pad 1 ns plus the 40 ps RC after the DRAM sends it
        const ReadBurst& read = link.reads().back();
        double arrival = read.first_bit_pad_ps - read.command_edge_ps - 20000.0;
        check(std::abs(arrival - (1000.0 + 40.0 * std::log(2.0))) < 5.0,
              "first read bit at the pad after the round trip and flight (" + std::to_string(arrival) + " ps)");
        auto gate = link.gate_window(read);
        check(gate.first < 0.0 && gate.first > -2.0 * ui_ps, "the gate opens in the preamble");
        check(link.slicer_races() == 0, "no decision reaches deser4 late");

        // every bit of the burst gets a statistical eye, and its scan reaches 8 sigma past the UI
        check(link.write_ber().bits == 64 && link.read_ber().bits == 64,
              "one error-rate term a bit (" + std::to_string(link.write_ber().bits) + " writes, " +
                  std::to_string(link.read_ber().bits) + " reads)");
        const MarginScan& scan = link.read_scan();
        check(scan.margins_v.size() == 64 && scan.sent.size() == 64 && link.write_scan().margins_v.size() == 64,
              "the scans keep the 64 bits asked for");
        check(scan.offsets_ps.front() <= -0.5 * ui_ps - 8.0 * link.sigma_t_ps() &&
                  scan.offsets_ps.back() >= 0.5 * ui_ps + 8.0 * link.sigma_t_ps(),
              "the scan spans the UI and 8 sigma beyond");
        std::size_t centre = std::find(scan.offsets_ps.begin(), scan.offsets_ps.end(), 0.0) - scan.offsets_ps.begin();
        bool right = centre < scan.offsets_ps.size();
        for (std::size_t b = 0; right && b < 64; ++b)
            right = scan.margins_v[b][centre] > 0.1 && scan.sent[b] == ((words[b / 16] >> (b % 16)) & 1);
        check(right, "every read bit sits well inside its eye at the sampling point, with its own bit");
        check(link.read_ber().log10_mean() < -12.0 && link.write_ber().log10_mean() < -12.0,
              "a clean channel estimates below 1e-12");
        check(link.collisions() == 0, "a read after its write leaves the wire free");

        // a write right after a read drives into the read answer
        link.run_cycles(10);
        link.read_burst(0);
        link.write_burst(words, 2);
        link.run_cycles(30);
        check(link.collisions() == 1, "a write into a read answer is counted (" +
                                          std::to_string(link.collisions()) + ")");
    }

    // a later round trip moves the read by the same time
    {
        LinkOptions late;
        late.dram_read_delay_ps = 20000.0 + 3 * ui_ps;
        Link link(p, late);
        link.reset();
        check(trained(link), "training closes with the DRAM 3 UI later");
        link.run_cycles(8);
        link.set_dram_memory(words);
        link.read_burst();
        link.run_cycles(20);
        const ReadBurst& read = link.reads().back();
        double arrival = read.first_bit_pad_ps - read.command_edge_ps - late.dram_read_delay_ps;
        check(std::abs(arrival - (1000.0 + 40.0 * std::log(2.0))) < 5.0, "round-trip delay taken as set");
    }

    // no calibration resistor: the comparator never sees the node below vref
    {
        Link link(p);
        link.set_rzq(0.0);
        link.reset();
        TrainingResult result = train(link);
        check(!result.ok && (result.status & reg::status_zq_timeout), "a missing resistor times out");
        check(result.message.find("impedance calibration") != std::string::npos,
              "the failed step is named (" + result.message + ")");
    }

    // comparator offset of 30 mV: the swapped search cancels it
    {
        LinkOptions offset;
        offset.zq_offset_v = 0.03;
        Link link(p, offset);
        link.reset();
        link.write_register(reg::ctrl, reg::ctrl_calibrate | reg::ctrl_boost);
        link.run_cycles(4);
        link.cycle(0).reg_addr = reg::status;
        link.run_until([&] { return (link.top().reg_rdata & reg::status_done) != 0; }, 200000);
        link.run_cycles(40);
        check(std::abs(link.read_register(reg::pcode) - 32) <= 1, "a 30 mV offset leaves the pull-up code");
    }

    // bathtub points over two bits, in both orders: the worst margin and the mean probability
    {
        auto q = [](double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); };
        MarginScan scan;
        for (double t = -400.0; t <= 400.0; t += 5.0)
            scan.offsets_ps.push_back(t);
        std::size_t points = scan.offsets_ps.size();
        for (int order = 0; order < 2; ++order) {
            scan.margins_v = {std::vector<double>(points, order ? 10e-3 : 6e-3),
                              std::vector<double>(points, order ? 6e-3 : 10e-3)};
            scan.sent = {1, 0};
            EyePoint point = eye_point(scan, 2e-3, 10.0, 0.0, 0.0);
            check(std::abs(point.worst_mv - 6.0) < 1e-9, "eye point: worst margin, order " + std::to_string(order));
            check(std::abs(point.log10_p - std::log10(0.5 * (q(3.0) + q(5.0)))) < 0.01,
                  "eye point: mean probability, order " + std::to_string(order));
        }
        // a threshold 2 mV higher takes margin from the one and gives it to the zero
        scan.margins_v = {std::vector<double>(points, 10e-3), std::vector<double>(points, 10e-3)};
        EyePoint high = eye_point(scan, 2e-3, 10.0, 0.0, 2e-3);
        check(std::abs(high.worst_mv - 8.0) < 1e-9 &&
                  std::abs(high.log10_p - std::log10(0.5 * (q(4.0) + q(6.0)))) < 0.01,
              "eye point: a higher threshold lowers a one's margin");
        EyePoint late = eye_point(scan, 2e-3, 10.0, 312.5, 0.0);
        check(std::abs(late.worst_mv - 10.0) < 1e-9, "eye point: a phase between scan points");
        bool refused = false;
        try {
            eye_point(MarginScan{}, 2e-3, 10.0, 0.0, 0.0);
        } catch (const std::invalid_argument&) {
            refused = true;
        }
        check(refused, "eye point: an empty scan refused");
    }

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
