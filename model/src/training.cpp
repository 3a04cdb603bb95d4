// Training through the logic's registers, trace and result files
#include "training.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

#include "Vdobbit_phy.h"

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

    int failed_step = result.status >> 5;
    if (!finished)
        result.message = "STATUS never showed done within " + std::to_string(max_cycles) + " cycles";
    else if (result.status & reg::status_zq_timeout)
        result.message = "calibration timed out";
    else if (result.status & reg::status_train_timeout)
        result.message = "training step " + std::to_string(failed_step) + " timed out";
    else if (failed_step)
        result.message = "training step " + std::to_string(failed_step) + " found no working point";
    else
        result.ok = true;
    return result;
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

namespace {

struct ScanPoint {
    double worst_mv = 1e9;
    Link::BerSum ber;
};

std::vector<ScanPoint> scan(const MarginScan& scan, double sigma_v, double sigma_t)
{
    std::vector<ScanPoint> points(scan.offsets_ps.size());
    for (std::size_t b = 0; b < scan.margins_v.size(); ++b)
        for (std::size_t i = 0; i < points.size(); ++i) {
            double margin = scan.margins_v[b][i];
            double slope = scan.slopes[b][i];
            double sigma = std::sqrt(sigma_v * sigma_v + slope * slope * sigma_t * sigma_t);
            points[i].worst_mv = std::min(points[i].worst_mv, margin * 1e3);
            points[i].ber.add(log10_q(margin / sigma));
        }
    return points;
}

}  // namespace

void write_margin_scan(const std::string& path, const Link& link)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("cannot write " + path);
    auto write = scan(link.write_scan(), link.sigma_v(), link.sigma_t_ps());
    auto read = scan(link.read_scan(), link.sigma_v(), link.sigma_t_ps());
    out << "offset_ps,write_worst_margin_mv,write_ber_log10,read_worst_margin_mv,read_ber_log10\n";
    const auto& offsets = link.write_scan().offsets_ps.empty() ? link.read_scan().offsets_ps
                                                               : link.write_scan().offsets_ps;
    for (std::size_t i = 0; i < offsets.size(); ++i) {
        out << offsets[i];
        for (const auto* side : {&write, &read}) {
            if (i < side->size())
                out << "," << (*side)[i].worst_mv << "," << (*side)[i].ber.log10_mean();
            else
                out << ",,";
        }
        out << "\n";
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
