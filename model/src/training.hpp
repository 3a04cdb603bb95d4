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
    std::string message;
};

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

// offset_ps, worst margin and error-rate estimate at the write and read samplers
void write_margin_scan(const std::string& path, const Link& link);

void write_trained(const std::string& path, const Params& params, const Codes& codes,
                   std::pair<double, double> gate_window);

}  // namespace dobbit
