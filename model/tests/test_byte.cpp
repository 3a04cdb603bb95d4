// Byte-lane tests on the made-up channel of the link tests: deskew stages, board skew signs, training
#include <array>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vdobbit_byte.h"
#include "byte_link.hpp"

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

ByteWords pattern()
{
    ByteWords words{};
    for (int k = 0; k < byte_bits; ++k)
        words[k] = {static_cast<uint16_t>(0x1234 + 0x1111 * k), 0xfedc, static_cast<uint16_t>(0x0f0f ^ k), 0xa5c3};
    return words;
}

// bit i of a burst as bit i - 1 of another: what a bit one UI late gives
std::array<uint16_t, 4> one_late(const std::array<uint16_t, 4>& words)
{
    std::array<uint16_t, 4> late{};
    for (int i = 1; i < 64; ++i)
        if ((words[(i - 1) / 16] >> ((i - 1) % 16)) & 1)
            late[i / 16] |= 1u << (i % 16);
    return late;
}

// bit i of a burst as bit i + 1 of another: what a bit one UI early gives
std::array<uint16_t, 4> one_early(const std::array<uint16_t, 4>& words)
{
    std::array<uint16_t, 4> early{};
    for (int i = 0; i < 63; ++i)
        if ((words[(i + 1) / 16] >> ((i + 1) % 16)) & 1)
            early[i / 16] |= 1u << (i % 16);
    return early;
}

// the last bit of an early burst holds what came after it
bool early_equal(const std::array<uint16_t, 4>& a, const std::array<uint16_t, 4>& b)
{
    return a[0] == b[0] && a[1] == b[1] && a[2] == b[2] && (a[3] & 0x7FFF) == (b[3] & 0x7FFF);
}

bool mask_equal(const std::array<uint16_t, 4>& a, const std::array<uint16_t, 4>& b)
{
    // bit 0 of a late burst holds what came before it
    return (a[0] & 0xFFFE) == (b[0] & 0xFFFE) && a[1] == b[1] && a[2] == b[2] && a[3] == b[3];
}

std::string codes_text(const ByteTraining& trained)
{
    std::string text;
    for (int k = 0; k < byte_bits; ++k)
        text += (k ? " " : "") + std::to_string(trained.codes[k]);
    return text;
}

// two bits 40 ps either side of DQ0: the later one needs no deskew, the earlier one 80 ps
void skew_pair(const Params& p, int late_bit, int early_bit)
{
    ByteSetup setup;
    setup.board_skew_ps.fill(0.0);
    setup.board_skew_ps[late_bit] = 40.0;
    setup.board_skew_ps[early_bit] = -40.0;
    ByteLink link(p, setup);
    link.reset();
    ByteTraining trained = train_byte(link);
    std::string what = " (DQ" + std::to_string(late_bit) + " late, DQ" + std::to_string(early_bit) +
                       " early, codes " + codes_text(trained) + ")";
    check(trained.ok && trained.timeouts == 0, "byte training closes" + what);
    check(trained.codes[late_bit] <= 1, "the latest bit keeps code 0" + what);
    check(std::abs(trained.codes[early_bit] - 12.8) <= 1.5, "the early bit takes 80 ps" + what);
    bool middle = true;
    for (int k = 0; k < byte_bits; ++k)
        if (k != late_bit && k != early_bit)
            middle = middle && std::abs(trained.codes[k] - 6.4) <= 1.5;
    check(middle, "bits without skew take 40 ps" + what);

    // writes: the early bit's transmit code 80 ps above the late bit's, the rest 40 ps
    check(trained.write_timeouts == 0 && trained.write_failed == 0, "write deskew closes" + what);
    int late = trained.write_codes[late_bit];
    check(std::abs(trained.write_codes[early_bit] - late - 12.8) <= 1.5, "the early bit is sent 80 ps later" + what);
    bool write_middle = true;
    for (int k = 0; k < byte_bits; ++k)
        if (k != late_bit && k != early_bit)
            write_middle = write_middle && std::abs(trained.write_codes[k] - late - 6.4) <= 1.5;
    check(write_middle, "bits without skew are sent 40 ps later" + what);
}

// a second training starts from code 0 again and lands on the same codes
void retrain(const Params& p)
{
    ByteSetup setup;
    setup.board_skew_ps.fill(0.0);
    setup.board_skew_ps[1] = 40.0;
    setup.board_skew_ps[2] = -40.0;
    ByteLink link(p, setup);
    link.reset();
    ByteTraining first = train_byte(link);
    ByteTraining second = train_byte(link);
    bool same = first.ok && second.ok && std::abs(first.dqs_code - second.dqs_code) <= 1;
    for (int k = 0; k < byte_bits; ++k)
        same = same && std::abs(first.codes[k] - second.codes[k]) <= 1 &&
               std::abs(first.write_codes[k] - second.write_codes[k]) <= 1;
    check(same, "a second training lands on the codes of the first (" + codes_text(first) + " then " +
                    codes_text(second) + ", " + second.message + ")");
}

ByteWords written(ByteLink& link, const ByteWords& words)
{
    std::size_t first = link.writes().size();
    link.write_burst(words);
    link.run_until([&] { return link.writes().size() > first && link.writes().back().complete; }, 40);
    return link.writes().back().complete ? link.writes().back().captured : ByteWords{};
}

// A bit code of 63 sends that bit 394 ps late, so the DRAM takes its previous bit; the DQS code
// moves every other bit the other way.
void write_stage_signs(const Params& p)
{
    ByteSetup setup;
    setup.board_skew_ps.fill(0.0);
    ByteLink link(p, setup);
    link.reset();
    ByteTraining trained = train_byte(link);
    check(trained.ok, "training with no skew closes (" + trained.message + ")");

    ByteWords words = pattern();
    for (int k = 0; k < byte_bits; ++k)
        link.write_register(byte_reg::write_first + k, 0, k);
    link.write_register(byte_reg::dqs_write, 0, byte_bits);
    link.run_cycles(16);
    check(written(link, words) == words, "every bit written right at write codes 0");

    link.write_register(byte_reg::write_first + 3, 63);
    link.run_cycles(16);
    check(link.write_deskew_code(3) == 63 && link.read_register(byte_reg::write_first + 3) == 63,
          "a write code written through its register reaches the stage");
    ByteWords late = written(link, words);
    bool others = true;
    for (int k = 0; k < byte_bits; ++k)
        if (k != 3)
            others = others && late[k] == words[k];
    check(others && mask_equal(late[3], one_late(words[3])), "a bit sent 394 ps late is taken one UI early");

    link.write_register(byte_reg::dqs_write, 63);
    link.run_cycles(16);
    ByteWords strobe_late = written(link, words);
    bool early = true;
    for (int k = 0; k < byte_bits; ++k)
        if (k != 3)
            early = early && early_equal(strobe_late[k], one_early(words[k]));
    check(early && strobe_late[3] == words[3], "a strobe sent 394 ps late takes every other bit one UI late");
}

}  // namespace

int main()
{
    Params p = made_up();

    // deskew stage
    {
        ByteSetup setup;
        check(setup.deskew_ps(0) == 0.0 && setup.deskew_ps(1) == 6.25 && setup.deskew_ps(63) == 393.75,
              "deskew of 6.25 ps a code from 0");
        bool low = false, high = false;
        try { setup.deskew_ps(-1); } catch (const std::invalid_argument&) { low = true; }
        try { setup.deskew_ps(64); } catch (const std::invalid_argument&) { high = true; }
        check(low && high, "a deskew code outside 0 to 63 is refused");
        check(setup.write_deskew_ps(0) == 0.0 && setup.write_deskew_ps(1) == 6.25 &&
                  setup.write_deskew_ps(63) == 393.75,
              "write deskew of 6.25 ps a code from 0");
        low = high = false;
        try { setup.write_deskew_ps(-1); } catch (const std::invalid_argument&) { low = true; }
        try { setup.write_deskew_ps(64); } catch (const std::invalid_argument&) { high = true; }
        check(low && high, "a write deskew code outside 0 to 63 is refused");
        setup.board_skew_ps[2] = 5000.0;
        bool refused = false;
        try { ByteLink link(p, setup); } catch (const std::invalid_argument&) { refused = true; }
        check(refused, "a board skew beyond 1 ns is refused");
        ByteSetup garbled;
        garbled.board_skew_ps[4] = std::nan("");
        refused = false;
        try { ByteLink link(p, garbled); } catch (const std::invalid_argument&) { refused = true; }
        check(refused, "a board skew that is not a number is refused");
    }

    // a bit one UI late on the board: the DRAM takes its previous bit, as does the slicer
    {
        ByteSetup setup;
        setup.board_skew_ps.fill(0.0);
        setup.board_skew_ps[3] = ui_ps;
        ByteLink link(p, setup);
        link.reset();
        ByteTraining trained = train_byte(link);
        check(trained.timeouts == 0x08 && (trained.status & reg::status_done), "a bit 1 UI late times out alone");
        check(trained.write_timeouts == 0x08 && trained.write_codes[3] == trained.dqs_code,
              "the write deskew leaves it out, at its untrained timing");

        link.run_cycles(8);
        ByteWords words = pattern();
        std::size_t first = link.writes().size();
        link.write_burst(words);
        link.run_until([&] { return link.writes().size() > first && link.writes().back().complete; }, 40);
        const ByteWrite& write = link.writes().back();
        bool others = write.complete;
        for (int k = 0; k < byte_bits; ++k)
            if (k != 3)
                others = others && write.captured[k] == words[k];
        check(others, "the other bits are written right");
        check(write.complete && mask_equal(write.captured[3], one_late(words[3])),
              "the late bit is taken one UI early at the DRAM");

        std::size_t before = link.read_words().size();
        link.set_dram_memory(words);
        link.read_burst();
        link.run_until([&] { return link.read_words().size() >= before + 4; }, 40);
        bool complete = link.read_words().size() >= before + 4;
        std::array<uint16_t, 4> got3{};
        bool rest = complete;
        for (int w = 0; complete && w < 4; ++w) {
            const ByteWord& word = link.read_words()[before + w];
            got3[w] = word.data[3];
            for (int k = 0; k < byte_bits; ++k)
                if (k != 3)
                    rest = rest && word.data[k] == words[k][w];
        }
        check(rest, "the other bits are read right");
        check(complete && mask_equal(got3, one_late(words[3])), "the late bit is read one UI early");
    }

    // the code follows the skew in both orders
    skew_pair(p, 1, 2);
    skew_pair(p, 2, 1);
    write_stage_signs(p);
    retrain(p);

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
