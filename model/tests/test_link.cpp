// Link tests around the Verilated logic, on a made-up channel with a known delay
#include <cmath>
#include <cstdio>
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

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
