// Bit-by-bit link around the Verilated logic
#pragma once

#include <array>
#include <cmath>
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
#include "params.hpp"

class Vdobbit_phy;
class VerilatedContext;

namespace dobbit {

struct LinkOptions {
    double wclk_phase_ps = 1300.0;        // first wclk rising edge; ck0 rises at every 2500 ps from 0
    double dram_read_delay_ps = 20000.0;  // wclk edge that sees rd_cmd to the first read bit at the DRAM pad
    double rzq_ohm = 200.0;               // 0 removes the resistor
    double zq_offset_v = 0.0;
    double zq_noise_v = 0.5e-3;
    double slicer_noise_v = 2e-3;
    double control_to_pad_ps = 300.0;     // oe and en edge to the legs
    bool zq_no_decision = false;          // comparator outputs stuck equal
    unsigned seed = 1;
    bool record_bits = false;             // keep every bit-level event
    bool error_rate = false;              // statistical eye of every bit sampled
    int scan_bits = 0;                    // bits whose margin scan is kept, on each side
};

// Inputs the testbench presents for one wclk cycle
struct CycleInputs {
    bool wr_req = false;
    uint16_t wdata = 0;
    bool rd_req = false;
    std::optional<uint8_t> reg_addr;
    bool reg_we = false;
    uint8_t reg_wdata = 0;
};

// One sampled bit at a receiver: the far pad for writes, the slicer for reads
struct BitEvent {
    enum Kind { write, read_rise, read_fall };
    Kind kind;
    double time_ps;       // sampling instant
    double volts;         // sampled level
    double threshold;     // vdd/2 at the DRAM, vref_rx at the slicers
    double slope_v_per_ps;
    int sent;             // bit that the other end sent for this slot, -1 when unknown
    int decided;
};

struct WriteBurst {
    double request_edge_ps = 0.0;     // wclk edge that sampled wr_req
    double first_bit_near_ps = 0.0;   // start of bit 0 at the controller pad
    std::array<uint16_t, 4> sent{};   // wdata words
    std::array<uint16_t, 4> captured{};
    bool complete = false;
};

struct ReadBurst {
    double command_edge_ps = 0.0;     // wclk edge where rd_cmd was seen
    double first_bit_pad_ps = 0.0;    // start of bit 0 at the controller pad (DQS crossing)
    std::array<uint16_t, 4> sent{};
};

struct ReadWord {
    double edge_ps;       // wclk edge where rdata_valid was high
    uint16_t data;
};

// Margin of each bit against sampling offset, kept for the first scan_bits bits of each side
struct MarginScan {
    std::vector<double> offsets_ps;
    // per bit: level minus threshold at every offset, signed so that positive is right
    std::vector<std::vector<double>> margins_v;
    std::vector<int> sent;
};

// How long the bench DRAM sees DQS driven low before the first strobe edge of each burst,
// counted at the controller pad from the later of the driver's enable and the last high bit
class PreambleWatch {
public:
    void enable(double t_ps) { enables_.push_back(t_ps); }
    // every strobe slot in time order; first_edge marks a rising strobe that would start a
    // burst after a gap
    void slot(double near_ps, int strobe, int oe, bool first_edge, double ui_ps);
    // negative before the first burst
    double shortest_ui() const { return shortest_ui_; }

private:
    std::deque<double> enables_;
    bool low_ = false;
    double low_since_ = 0.0;
    double high_end_ = -1e300;
    double shortest_ui_ = -1.0;
};

class Link {
public:
    Link(const Params& params, const LinkOptions& options = {});
    ~Link();

    // time and clocks
    double now_ps() const { return now_; }
    long wclk_cycles() const { return wclk_count_; }
    void reset(int cycles = 8);
    void run_cycles(int cycles);
    bool run_until(const std::function<bool()>& done, int max_cycles);

    // testbench inputs, cycles_ahead = 0 is the next wclk cycle
    CycleInputs& cycle(int cycles_ahead);
    void write_burst(const std::array<uint16_t, 4>& words, int cycles_ahead = 0);
    void read_burst(int cycles_ahead = 0);
    void write_register(int address, int data, int cycles_ahead = 0);
    int read_register(int address);      // runs two wclk cycles

    // bench controls
    void set_dram_read_delay(double ps) { options_.dram_read_delay_ps = ps; }
    void set_rzq(double ohm) { comparator_.set_rzq(ohm); }
    void set_zq_offset(double volts) { comparator_.set_offset(volts); }
    void set_zq_no_decision(bool stuck) { options_.zq_no_decision = stuck; }
    void set_dram_memory(const std::array<uint16_t, 4>& words) { dram_memory_ = words; }
    void set_record_bits(bool on) { options_.record_bits = on; }
    void set_error_rate(bool on) { options_.error_rate = on; }
    void set_scan_bits(int bits) { options_.scan_bits = bits; }

    // results
    Vdobbit_phy& top() { return *top_; }
    const Params& params() const { return params_; }
    const std::deque<WriteBurst>& writes() const { return writes_; }
    const std::deque<ReadBurst>& reads() const { return reads_; }
    const std::deque<ReadWord>& read_words() const { return read_words_; }
    const std::vector<BitEvent>& bit_events() const { return bit_events_; }
    const std::array<uint16_t, 4>& dram_memory() const { return dram_memory_; }
    const MarginScan& write_scan() const { return write_scan_; }
    const MarginScan& read_scan() const { return read_scan_; }
    void clear_history();

    // running sums of log-domain error probability
    struct BerSum {
        double log_sum = -1e300;  // natural log of the sum of per-bit probabilities
        long bits = 0;
        void add(double log10_p);
        double log10_mean() const;
    };
    const BerSum& write_ber() const { return write_ber_; }
    const BerSum& read_ber() const { return read_ber_; }
    void reset_ber() { write_ber_ = {}; read_ber_ = {}; slicer_races_ = 0; collisions_ = 0; }
    // Noise and jitter of the error-rate estimate. DQ and its strobe leave on the same clock edge
    // in both directions (the controller's in a write, the DRAM's in a read), so that clock's
    // jitter moves both alike and drops out. What is left is the sampling side's own strobe path.
    static constexpr double launch_jitter_ps = 10.0;
    static constexpr double sampling_jitter_ps = 10.0;
    double sigma_v() const { return 2e-3; }
    double sigma_t_ps() const { return sampling_jitter_ps; }

    // far-pad write waveform, valid back to 10 ns before now
    double far_dq_v(double t_ps) const { return dq_tx_.line()(t_ps); }
    double near_dq_v(double t_ps) const { return near_dq_(t_ps); }
    const CrossDelay& write_cross_delay() const { return write_cross_; }
    const CrossDelay& read_cross_delay() const { return read_cross_; }
    double strobe_delay_ps() const;
    // decisions that reached deser4 later than its clock less setup, and collisions below, both
    // counted since reset_ber()
    long slicer_races() const { return slicer_races_; }
    double shortest_preamble_ui() const { return preamble_.shortest_ui(); }
    // controller drive windows that overlapped a read answer at the controller pad
    long collisions() const { return collisions_; }
    std::pair<double, double> gate_window(const ReadBurst& read) const;

    // far-pad DQ kept at a fixed step between two times, filled 9 ns behind the run
    void record_far_dq(double from_ps, double to_ps, double step_ps);
    const std::vector<std::pair<double, double>>& far_dq_record() const { return far_record_; }

    // observers called at every wclk rising edge after the logic has settled
    std::vector<std::function<void(Link&)>> on_wclk;

private:
    enum class EventKind { clk4, clk4d, rq, fq, zq, relring, dqs_search, dqs_pad, outb_rise, outb_fall };
    struct Event {
        double t;
        long order;
        EventKind kind;
        int value;
        int index;
        long tag;      // read burst, relring epoch or slicer decision
        bool operator>(const Event& other) const
        {
            return t != other.t ? t > other.t : order > other.order;
        }
    };

    struct StrobeSlot {
        double near_ps;
        int strobe;
        int strobe_oe;
        int data;
    };
    struct DramWrite {
        int low_run = 0;
        int index = -1;       // bit within the burst, -1 outside one
        int previous = 0;
        bool seamless = false;
        double last_cross = 0.0;
        double first_near = 0.0;
        std::array<uint16_t, 4> bits{};
    };
    struct DramSlot {
        double t;
        double dq;       // source level above vtt
        double dqs;
        long burst;
        int index;       // bit within the burst, -1 in preamble and postamble
    };
    // decisions of one slicer on their way to its deser4, in order
    struct Slicer {
        struct Decision {
            long id;
            double valid_ps;
            int bit;
        };
        std::deque<Decision> pending;
        long next_id = 0;
        long ready_id = -1;
        int ready_bit = 0;
    };

    void schedule(double t, EventKind kind, int value, int index = 0, long tag = -1);
    void step();
    void eval();
    void after_eval(bool wclk_rise, bool clk200_rise);
    void on_wclk_rise();
    void on_clk200_rise(double ck0_edge);
    void dram_capture(double horizon);
    void sample_bit(BitEvent::Kind kind, double t, double volts, double threshold, const Line& line,
                    int sent, int decided, MarginScan& scan);
    void start_read(double command_edge);
    void commit_dram(double horizon);
    void handle(const Event& event);
    void strobe_edge(double t, int level, int index, long burst);
    void deserialise(double t, bool rise, long id);
    void note_window(std::deque<std::pair<double, double>>& mine, std::pair<double, double> window,
                     const std::deque<std::pair<double, double>>& other);

    Params params_;
    LinkOptions options_;
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdobbit_phy> top_;
    ZqComparator comparator_;
    DelayLine delay_line_;
    std::mt19937_64 random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    double now_ = 0.0;
    long wclk_count_ = 0;
    long order_ = 0;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;

    // clocks
    double next_wclk_ = 0.0;
    double next_ck_ = 0.0;     // next edge of the 400 MHz phases, one every UI
    int ck_slot_ = 0;
    double clk200_delay_ = 0.0;
    double next_clk200_ = 0.0;
    bool clk200_level_ = false;

    // testbench
    std::deque<CycleInputs> pending_;

    // transmit side and the DRAM's write capture
    TxDriver dq_tx_, dqs_tx_;
    int oe_ = 0, en_ = 0, dqs_oe_ = 0;
    PreambleWatch preamble_;
    double drive_start_ = 0.0;
    std::deque<std::pair<double, double>> driven_, answered_;
    long collisions_ = 0;
    CrossDelay write_cross_;
    std::deque<StrobeSlot> strobe_slots_;
    DramWrite dram_write_;
    std::array<uint16_t, 4> dram_memory_{};
    std::deque<WriteBurst> writes_;

    // receive side
    Line near_dq_, near_dqs_;
    double read_flight_ps_ = 0.0;
    CrossDelay read_cross_;
    StrobeWindows strobe_windows_;
    std::map<long, DramSlot> dram_slots_;   // by UI slot of the DRAM clock
    double dram_committed_ = -1e300;
    double dram_dq_ = 0.0, dram_dqs_ = 0.0;
    int dqs_level_ = 0;      // DQS pad above vref
    int dqs_o_ = 0;          // rxstrobe output
    int gate_ = 0, rxen_ = 0;
    int clk4_ = 0, clk4_next_ = 0;
    double clk4_rise_ps_ = -1e300;
    int rxdiv_count_ = 0;
    std::array<int, 3> rise_shift_{}, fall_shift_{};
    Slicer rise_slicer_, fall_slicer_;
    long slicer_races_ = 0;
    std::deque<ReadBurst> reads_;
    long read_base_ = 0;
    std::deque<ReadWord> read_words_;
    std::vector<std::pair<double, int>> gate_edges_;

    // calibration and relring
    struct Replica {
        bool sel = false, swap = false;
        int zp = 32, zn = 32;
    } replica_;
    int zq_clk_ = 0;
    int relring_en_ = 0;
    long relring_epoch_ = 0;

    double record_next_ = 0.0, record_stop_ = -1.0, record_step_ = 1.0;
    std::vector<std::pair<double, double>> far_record_;

    std::vector<BitEvent> bit_events_;
    BerSum write_ber_, read_ber_;
    std::vector<double> scan_offsets_, margins_;
    MarginScan write_scan_, read_scan_;
};

}  // namespace dobbit
