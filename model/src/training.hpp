// Training through the logic's registers, and what the model writes after it
#pragma once

#include <fstream>
#include <string>
#include <utility>

#include "link.hpp"

namespace dobbit {

// register map of the logic
namespace reg {
constexpr int ctrl = 0, status = 1, pcode = 2, ncode = 3, boost = 4, dly = 5, vref = 6, gate = 7,
              rdlat = 8, errcnt = 9;
constexpr int ctrl_calibrate = 0x01, ctrl_train = 0x02, ctrl_prbs = 0x04, ctrl_boost = 0x08;
constexpr int status_done = 0x01, status_zq_timeout = 0x02, status_train_timeout = 0x04,
              status_prbs_lock = 0x08, status_busy = 0x10;
}  // namespace reg

struct TrainingResult {
    bool ok = false;
    long cycles = 0;
    int status = 0;
    int failed_step = 0;    // STATUS[7:5]
    std::string message;
};

// the logic's name for a value of STATUS[7:5]
std::string step_name(int step);

// Writes CTRL (start training, boost on) and waits for STATUS done with busy low.
TrainingResult train(Link& link, int max_cycles = 600000);

struct Codes {
    int pcode, ncode, release, pairs, pair_mask, dly, vref;
    int gate_coarse, gate_half, gate_phase;
    int rdlat_offset, rdlat_slip;
};

// the codes on the logic's outputs, and the gate and read offset from their registers
Codes applied_codes(Link& link);

// one row a read and one a code change: the codes and the bits the read got wrong
class TrainingTrace {
public:
    explicit TrainingTrace(const std::string& path);
    void sample(Link& link);
    void close() { out_.close(); }

private:
    std::ofstream out_;
    std::string last_;
    std::size_t words_seen_ = 0;
    std::size_t reads_seen_ = 0;
};

// Worst noiseless margin and mean error probability of the scanned bits, with the sampling
// point moved by phase_ps and the threshold by vref_offset_v
struct EyePoint {
    double worst_mv = 1e9;
    double log10_p = 0.0;
};
EyePoint eye_point(const MarginScan& scan, double sigma_v, double sigma_t_ps, double phase_ps,
                   double vref_offset_v);

// bathtubs at the write and read samplers: margin_scan.csv against phase across the UI and
// vref_scan.csv against threshold offset at the trained phase
constexpr int bathtub_phases = 25;          // a side, 0.5 UI / 25 = 12.5 ps apart
constexpr int bathtub_vrefs = 20;           // a side
constexpr double bathtub_vref_step_v = 10e-3;
void write_margin_scans(const std::string& dir, const Link& link);

void write_trained(const std::string& path, const Params& params, const Codes& codes,
                   std::pair<double, double> gate_window);

}  // namespace dobbit
