// Training through the logic's registers, trace and result files
#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "Vdobbit_phy.h"
#include "stateye.hpp"

namespace dobbit {

TrainingResult train(Link& link, int max_cycles)
{
    TrainingResult result;
    long start = link.wclk_cycles();
    link.write_register(reg::ctrl, reg::ctrl_train | reg::ctrl_boost);
    link.cycle(1).reg_addr = reg::status;

    // STATUS is read combinationally, so the flags can be watched every cycle
    auto& top = link.top();
    link.run_cycles(4);
    bool finished = link.run_until([&] {
        return (top.reg_rdata & reg::status_done) && !(top.reg_rdata & reg::status_busy);
    }, max_cycles);
    result.cycles = link.wclk_cycles() - start;
    result.status = top.reg_rdata;

    // a calibration time-out leaves STATUS[7:5] at 0
    result.failed_step = result.status >> 5;
    if (finished && (result.status & reg::status_zq_timeout) && result.failed_step == 0)
        result.failed_step = 1;
    std::string step = "step " + std::to_string(result.failed_step) + " (" + step_name(result.failed_step) + ")";
    if (!finished)
        result.message = "STATUS never showed done within " + std::to_string(max_cycles) + " cycles";
    else if (result.status & reg::status_zq_timeout)
        result.message = step + " timed out";
    else if (result.status & reg::status_train_timeout)
        result.message = step + " timed out";
    else if (result.failed_step)
        result.message = step + " found no working point";
    else
        result.ok = true;
    return result;
}

std::string step_name(int step)
{
    static const char* const names[] = {"none", "impedance calibration", "release calibration", "read gate",
                                        "strobe delay", "vref", "strobe re-centre", "read offset"};
    return step >= 0 && step < 8 ? names[step] : "unknown";
}

Codes applied_codes(Link& link)
{
    Codes codes{};
    auto& top = link.top();
    codes.pcode = top.p;
    codes.ncode = top.n;
    codes.release = top.r;
    codes.pair_mask = top.s & 0xF;
    codes.pairs = __builtin_popcount(codes.pair_mask);
    codes.dly = top.c;
    codes.vref = top.v;
    int gate = link.read_register(reg::gate);
    codes.gate_coarse = gate >> 3;
    codes.gate_half = (gate >> 2) & 1;
    codes.gate_phase = gate & 3;
    int rdlat = link.read_register(reg::rdlat);
    codes.rdlat_offset = rdlat >> 3;
    codes.rdlat_slip = rdlat & 7;
    link.cycle(0).reg_addr = reg::status;
    return codes;
}

TrainingTrace::TrainingTrace(const std::string& path) : out_(path)
{
    if (!out_)
        throw std::runtime_error("cannot write " + path);
    out_ << "time_us,pcode,ncode,release,pairs,dly,vref,zp,zn,read_errors\n";
}

void TrainingTrace::sample(Link& link)
{
    auto& top = link.top();
    char codes[96];
    std::snprintf(codes, sizeof codes, "%d,%d,%d,%d,%d,%d,%d,%d", top.p, top.n, top.r,
                  __builtin_popcount(top.s & 0xF), top.c, top.v, top.zp, top.zn);

    // the logic registers four words after every read command
    std::string errors = "";
    const auto& words = link.read_words();
    const auto& reads = link.reads();
    if (words.size() >= words_seen_ + 4 && reads.size() > reads_seen_) {
        int wrong = 0;
        for (int w = 0; w < 4; ++w)
            wrong += __builtin_popcount(static_cast<unsigned>(words[words_seen_ + w].data ^ reads[reads_seen_].sent[w]));
        words_seen_ += 4;
        ++reads_seen_;
        errors = std::to_string(wrong);
    }
    if (errors.empty() && last_ == codes)
        return;
    last_ = codes;
    out_ << link.now_ps() * 1e-6 << "," << codes << "," << errors << "\n";
}

EyePoint eye_point(const MarginScan& scan, double sigma_v, double sigma_t_ps, double phase_ps,
                   double vref_offset_v)
{
    EyePoint point;
    if (scan.margins_v.empty())
        throw std::invalid_argument("eye point: the margin scan holds no bit");
    const auto& offsets = scan.offsets_ps;
    std::size_t k = std::upper_bound(offsets.begin(), offsets.end(), phase_ps) - offsets.begin();
    if (k == 0 || k == offsets.size())
        throw std::invalid_argument("eye point: phase " + std::to_string(phase_ps) + " ps lies outside the scan");
    double f = (phase_ps - offsets[k - 1]) / (offsets[k] - offsets[k - 1]);
    Link::BerSum sum;
    for (std::size_t b = 0; b < scan.margins_v.size(); ++b) {
        // a higher threshold takes margin from a one and gives it to a zero
        double shift = scan.sent[b] ? -vref_offset_v : vref_offset_v;
        const auto& margins = scan.margins_v[b];
        double margin = margins[k - 1] + f * (margins[k] - margins[k - 1]) + shift;
        point.worst_mv = std::min(point.worst_mv, margin * 1e3);
        sum.add(stat_eye_log10(offsets, margins, sigma_v, sigma_t_ps, phase_ps, shift));
    }
    point.log10_p = sum.log10_mean();
    return point;
}

void write_margin_scans(const std::string& dir, const Link& link)
{
    const MarginScan* sides[] = {&link.write_scan(), &link.read_scan()};
    for (const MarginScan* side : sides)
        if (side->margins_v.empty())
            throw std::runtime_error("margin scans: no bit was scanned");

    std::ofstream phase(dir + "margin_scan.csv");
    if (!phase)
        throw std::runtime_error("cannot write " + dir + "margin_scan.csv");
    phase << "offset_ps,write_worst_margin_mv,write_ber_log10,read_worst_margin_mv,read_ber_log10\n";
    for (int i = -bathtub_phases; i <= bathtub_phases; ++i) {
        double offset = i * 0.5 * ui_ps / bathtub_phases;
        phase << offset;
        for (const MarginScan* side : sides) {
            EyePoint point = eye_point(*side, link.sigma_v(), link.sigma_t_ps(), offset, 0.0);
            phase << "," << point.worst_mv << "," << point.log10_p;
        }
        phase << "\n";
    }

    std::ofstream vref(dir + "vref_scan.csv");
    if (!vref)
        throw std::runtime_error("cannot write " + dir + "vref_scan.csv");
    vref << "vref_offset_mv,write_worst_margin_mv,write_ber_log10,read_worst_margin_mv,read_ber_log10\n";
    for (int i = -bathtub_vrefs; i <= bathtub_vrefs; ++i) {
        double offset = i * bathtub_vref_step_v;
        vref << offset * 1e3;
        for (const MarginScan* side : sides) {
            EyePoint point = eye_point(*side, link.sigma_v(), link.sigma_t_ps(), 0.0, offset);
            vref << "," << point.worst_mv << "," << point.log10_p;
        }
        vref << "\n";
    }
}

void write_trained(const std::string& path, const Params& params, const Codes& codes,
                   std::pair<double, double> gate_window)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    out << "# codes found by the logic's training on the link model, corner " << params.corner << "\n";
    out << "pcode = " << codes.pcode << "\n";
    out << "ncode = " << codes.ncode << "\n";
    out << "release = " << codes.release << "\n";
    out << "pairs = " << codes.pair_mask << "\n";
    out << "dly = " << codes.dly << "\n";
    out << "vref = " << codes.vref << "\n";
    out << "gate = " << (codes.gate_coarse << 3 | codes.gate_half << 2 | codes.gate_phase) << "\n";
    out << "gate_coarse = " << codes.gate_coarse << "\n";
    out << "gate_half = " << codes.gate_half << "\n";
    out << "gate_phase = " << codes.gate_phase << "\n";
    out << "tx_latency_ps = " << params.tx_latency_ps << "\n";
    out << "gate_open_ps = " << std::lround(gate_window.first) << "\n";
    out << "gate_close_ps = " << std::lround(gate_window.second) << "\n";
}

}  // namespace dobbit
