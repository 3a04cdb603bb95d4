// Byte lane: eight DQ bits on one DQS around the Verilated byte logic
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <queue>
#include <random>
#include <string>
#include <vector>

#include "analog.hpp"
#include "link.hpp"
#include "params.hpp"
#include "training.hpp"

class Vdobbit_byte;
class VerilatedContext;

namespace dobbit {

constexpr int byte_bits = 8;

// Board skews and the deskew stages. A skew is the DQ trace's delay less the DQS trace's, the
// same in both directions. The read deskew stage adds code x step to a DQ bit's receive path
// after its pad, ahead of the slicer. The write deskew stage adds its code x step to a pad's
// driver inputs (din, oe and en), one on every DQ bit and one on DQS.
struct ByteSetup {
    std::array<double, byte_bits> board_skew_ps{10.0, -95.0, 60.0, -40.0, 100.0, -70.0, 25.0, -15.0};
    double deskew_step_ps = 6.25;
    int deskew_codes = 64;
    double write_deskew_step_ps = 6.25;
    int write_deskew_codes = 64;

    double deskew_ps(int code) const;
    double deskew_range_ps() const { return (deskew_codes - 1) * deskew_step_ps; }
    double write_deskew_ps(int code) const;
    double write_deskew_range_ps() const { return (write_deskew_codes - 1) * write_deskew_step_ps; }
};

using ByteWords = std::array<std::array<uint16_t, 4>, byte_bits>;

// one cycle of the testbench's inputs
struct ByteCycle {
    bool wr_req = false;
    std::array<uint16_t, byte_bits> wdata{};
    bool rd_req = false;
    std::optional<uint8_t> reg_addr;
    bool reg_we = false;
    uint8_t reg_wdata = 0;
};

struct ByteWrite {
    double request_edge_ps = 0.0;
    ByteWords sent{};
    ByteWords captured{};
    bool complete = false;
};

struct ByteRead {
    double command_edge_ps = 0.0;
    double first_bit_pad_ps = 0.0;
    ByteWords sent{};
};

struct ByteWord {
    double edge_ps;
    std::array<uint16_t, byte_bits> data;
};

// per-bit margins and error-rate sums, writes at the DRAM and reads at the slicers
struct BitMargins {
    double worst_write_mv = 1e9;
    double worst_read_mv = 1e9;
    Link::BerSum write_ber, read_ber;
};

class ByteLink {
public:
    ByteLink(const Params& params, const ByteSetup& setup, const LinkOptions& options = {});
    ~ByteLink();

    // time and clocks
    double now_ps() const { return now_; }
    long wclk_cycles() const { return wclk_count_; }
    void reset(int cycles = 8);
    void run_cycles(int cycles);
    bool run_until(const std::function<bool()>& done, int max_cycles);

    // testbench inputs, cycles_ahead = 0 is the next wclk cycle
    ByteCycle& cycle(int cycles_ahead);
    void write_burst(const ByteWords& words, int cycles_ahead = 0);
    void read_burst(int cycles_ahead = 0);
    void write_register(int address, int data, int cycles_ahead = 0);
    int read_register(int address);

    // results
    Vdobbit_byte& top() { return *top_; }
    const Params& params() const { return params_; }
    const ByteSetup& setup() const { return setup_; }
    const std::deque<ByteWrite>& writes() const { return writes_; }
    const std::deque<ByteRead>& reads() const { return reads_; }
    const std::deque<ByteWord>& read_words() const { return read_words_; }
    const ByteWords& dram_memory() const { return dram_memory_; }
    void set_dram_memory(const ByteWords& words) { dram_memory_ = words; }
    void clear_history();

    int deskew_code(int bit) const;
    int write_deskew_code(int bit) const;
    int dqs_write_code() const;
    double strobe_delay_ps() const;
    const std::array<BitMargins, byte_bits>& margins() const { return margins_; }
    void reset_margins();
    long slicer_races() const { return slicer_races_; }
    double shortest_preamble_ui() const { return preamble_.shortest_ui(); }

    std::vector<std::function<void(ByteLink&)>> on_wclk;

private:
    enum class EventKind { clk4, clk4d, rq, fq, zq, relring, dqs_search, dqs_pad, outb_rise, outb_fall };
    struct Event {
        double t;
        long order;
        EventKind kind;
        uint32_t value;
        int index;
        long tag;
        bool operator>(const Event& other) const
        {
            return t != other.t ? t > other.t : order > other.order;
        }
    };
    struct StrobeSlot {
        double near_ps;
        int strobe;
        int strobe_oe;
        int data;     // the eight DQ bits of this UI
    };
    struct DramWrite {
        int low_run = 0;
        int index = -1;
        int previous = 0;
        bool seamless = false;
        double last_cross = 0.0;
        ByteWords bits{};
    };
    struct DramSlot {
        double t;
        std::array<double, byte_bits> dq;
        double dqs;
        long burst;
        int index;
    };
    struct Slicers {
        struct Decision {
            long id;
            double valid_ps;
            int bits;
        };
        std::deque<Decision> pending;
        long next_id = 0;
        long ready_id = -1;
        int ready_bits = 0;
    };

    void schedule(double t, EventKind kind, uint32_t value, int index = 0, long tag = -1);
    void step();
    void after_eval(bool wclk_rise, bool clk200_rise);
    void on_wclk_rise();
    void on_clk200_rise(double ck0_edge);
    void dram_capture(double horizon);
    void start_read(double command_edge);
    void commit_dram(double horizon);
    void handle(const Event& event);
    void strobe_edge(double t, int level, int index, long burst);
    void deserialise(double t, bool rise, long id);
    void note_margin(bool write, int bit, double volts, double threshold, double slope, int sent);

    Params params_;
    ByteSetup setup_;
    LinkOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdobbit_byte> top_;
    ZqComparator comparator_;
    DelayLine delay_line_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    double now_ = 0.0;
    long wclk_count_ = 0;
    long order_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;

    double next_wclk_ = 0.0;
    double next_ck_ = 0.0;
    int ck_slot_ = 0;
    double clk200_delay_ = 0.0;
    double next_clk200_ = 0.0;
    bool clk200_level_ = false;

    std::deque<ByteCycle> pending_;

    // transmit side and the DRAM's write capture
    std::array<TxDriver, byte_bits> dq_tx_;
    TxDriver dqs_tx_;
    int oe_ = 0, en_ = 0, dqs_oe_ = 0;
    PreambleWatch preamble_;
    CrossDelay write_cross_;
    std::deque<StrobeSlot> strobe_slots_;
    DramWrite dram_write_;
    ByteWords dram_memory_{};
    std::deque<ByteWrite> writes_;

    // receive side
    std::array<Line, byte_bits> near_dq_;
    Line near_dqs_;
    CrossDelay read_cross_;
    StrobeWindows strobe_windows_;
    std::map<long, DramSlot> dram_slots_;
    double dram_committed_ = -1e300;
    std::array<double, byte_bits> dram_dq_{};
    double dram_dqs_ = 0.0;
    int dqs_level_ = 0;
    int dqs_o_ = 0;
    int gate_ = 0, rxen_ = 0;
    int clk4_ = 0, clk4_next_ = 0;
    double clk4_rise_ps_ = -1e300;
    int rxdiv_count_ = 0;
    std::array<std::array<int, 3>, byte_bits> rise_shift_{}, fall_shift_{};
    Slicers rise_slicers_, fall_slicers_;
    long slicer_races_ = 0;
    std::deque<ByteRead> reads_;
    long read_base_ = 0;
    std::deque<ByteWord> read_words_;

    // calibration and relring
    struct Replica {
        bool sel = false, swap = false;
        int zp = 32, zn = 32;
    } replica_;
    int zq_clk_ = 0;
    int relring_en_ = 0;
    long relring_epoch_ = 0;

    std::array<BitMargins, byte_bits> margins_;
};

// registers of the byte above the single bit's map
namespace byte_reg {
constexpr int deskew_timeout = 10, deskew_failed = 11, deskew_first = 16, errcnt_first = 24;
constexpr int write_timeout = 12, write_failed = 13, dqs_write = 14, write_first = 32;
constexpr int write_failed_no_eye = 1, write_failed_clamped = 2;
}  // namespace byte_reg

struct ByteTraining {
    bool ok = false;
    long cycles = 0;
    int status = 0;
    int timeouts = 0;          // DESKEW_TIMEOUT, one flag a bit
    int deskew_failed = 0;
    std::array<int, byte_bits> codes{};
    int write_timeouts = 0;    // WDESKEW_TIMEOUT
    int write_failed = 0;      // WDESKEW_FAILED
    std::array<int, byte_bits> write_codes{};
    int dqs_code = 0;
    std::string message;
};

// CTRL (train, boost on), then STATUS done with busy low, then the read and write deskew registers
ByteTraining train_byte(ByteLink& link, int max_cycles = 800000);

}  // namespace dobbit
