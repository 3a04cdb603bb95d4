// Byte lane around the Verilated byte logic: the single bit's link with eight DQ lines
#include "byte_link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vdobbit_byte.h"
#include "verilated.h"

namespace dobbit {

namespace {

constexpr double wclk_period_ps = 10000.0;
constexpr double ck_period_ps = 4.0 * ui_ps;
constexpr double write_lookback_ps = 10000.0;
constexpr double read_lookback_ps = 4000.0;
constexpr double dram_lead_ps = 3000.0;
constexpr int burst_bits = 64;
constexpr double reference_ramp_ps = 0.0;
// board skews beyond this would reach past what the lines keep
constexpr double largest_skew_ps = 1000.0;

double half_time(const EdgeResponse& response)
{
    double target = 0.5 * response.final_value();
    for (double t = response.start_ps(); t < response.settle_ps(); t += 1.0)
        if (std::abs(response(t)) >= std::abs(target))
            return t;
    return response.settle_ps();
}

int word_bit(const std::array<uint16_t, 4>& words, int index) { return (words[index / 16] >> (index % 16)) & 1; }

}  // namespace

double ByteSetup::deskew_ps(int code) const
{
    if (code < 0 || code >= deskew_codes)
        throw std::invalid_argument("deskew code " + std::to_string(code) + " is outside 0 to " +
                                    std::to_string(deskew_codes - 1));
    return code * deskew_step_ps;
}

double ByteSetup::write_deskew_ps(int code) const
{
    if (code < 0 || code >= write_deskew_codes)
        throw std::invalid_argument("write deskew code " + std::to_string(code) + " is outside 0 to " +
                                    std::to_string(write_deskew_codes - 1));
    return code * write_deskew_step_ps;
}

ByteLink::ByteLink(const Params& params, const ByteSetup& setup, const LinkOptions& options)
    : params_(params), setup_(setup), options_(options), context_(new VerilatedContext),
      comparator_(params_), delay_line_(params_.dly), random_(options.seed)
{
    for (double skew : setup_.board_skew_ps)
        if (!(std::abs(skew) <= largest_skew_ps))
            throw std::invalid_argument("board skews must lie within +-" + std::to_string(largest_skew_ps) + " ps");
    if (!(setup_.deskew_step_ps > 0.0) || setup_.deskew_codes != 64)
        throw std::invalid_argument("the deskew stage needs a positive step and the logic's 64 codes");
    if (!(setup_.write_deskew_step_ps > 0.0) || setup_.write_deskew_codes != 64)
        throw std::invalid_argument("the write deskew stage needs a positive step and the logic's 64 codes");

    top_.reset(new Vdobbit_byte(context_.get()));
    comparator_.set_rzq(options_.rzq_ohm);
    comparator_.set_offset(options_.zq_offset_v);
    clk200_delay_ = params_.ckdiv_delay_ps;
    next_clk200_ = clk200_delay_;
    next_wclk_ = options_.wclk_phase_ps;
    if (options_.dram_read_delay_ps < dram_lead_ps + 2 * ui_ps + 1.0)
        throw std::invalid_argument("the DRAM read delay must be at least " +
                                    std::to_string(dram_lead_ps + 2 * ui_ps + 1.0) + " ps");

    // the same responses as the single bit, one line a pad
    double vtt = 0.5 * params_.vdd;
    const auto& write_step = params_.write_step_far;
    double dt = params_.chan_dt_ps;
    Line far(EdgeResponse(write_step, dt, reference_ramp_ps, params_.drv_rise_ps / 0.6, 2.0),
             EdgeResponse(write_step, dt, reference_ramp_ps, params_.drv_fall_ps / 0.6, 2.0), vtt);
    for (auto& driver : dq_tx_)
        driver = TxDriver(params_, far, true);
    dqs_tx_ = TxDriver(params_, far, false);
    // a channel that passes no strobe has no crossings to find, wherever they are looked for
    write_cross_ = strobe_cross_delay(far, half_time(EdgeResponse(write_step, dt, reference_ramp_ps, 0.0, 1.0)));

    EdgeResponse read(params_.read_step_near, dt, reference_ramp_ps, 0.0, 1.0);
    for (auto& line : near_dq_)
        line = Line(read, read, vtt);
    near_dqs_ = Line(read, read, vtt);
    read_cross_ = strobe_cross_delay(near_dqs_, half_time(read));

    top_->rst_n = 0;
    top_->wclk = 0;
    top_->clk200 = 0;
    top_->clk200_b = 1;
    top_->ck0 = 0;
    top_->ck90 = 0;
    top_->ck180 = 1;
    top_->ck270 = 1;
    top_->zq_q = 0;
    top_->zq_qb = 1;
    top_->eval();
}

ByteLink::~ByteLink() { top_->final(); }

int ByteLink::deskew_code(int bit) const { return static_cast<int>((top_->deskew >> (6 * bit)) & 0x3F); }

int ByteLink::write_deskew_code(int bit) const
{
    return static_cast<int>((top_->write_deskew >> (6 * bit)) & 0x3F);
}

int ByteLink::dqs_write_code() const { return top_->dqs_write_delay; }

double ByteLink::strobe_delay_ps() const { return delay_line_.delay_ps(top_->c); }

void ByteLink::reset_margins()
{
    margins_ = {};
    slicer_races_ = 0;
}

// testbench inputs

ByteCycle& ByteLink::cycle(int cycles_ahead)
{
    while (static_cast<int>(pending_.size()) <= cycles_ahead)
        pending_.emplace_back();
    return pending_[cycles_ahead];
}

void ByteLink::write_burst(const ByteWords& words, int cycles_ahead)
{
    cycle(cycles_ahead).wr_req = true;
    for (int w = 0; w < 4; ++w)
        for (int k = 0; k < byte_bits; ++k)
            cycle(cycles_ahead + w).wdata[k] = words[k][w];
}

void ByteLink::read_burst(int cycles_ahead) { cycle(cycles_ahead).rd_req = true; }

void ByteLink::write_register(int address, int data, int cycles_ahead)
{
    ByteCycle& inputs = cycle(cycles_ahead);
    inputs.reg_addr = static_cast<uint8_t>(address);
    inputs.reg_wdata = static_cast<uint8_t>(data);
    inputs.reg_we = true;
}

int ByteLink::read_register(int address)
{
    cycle(0).reg_addr = static_cast<uint8_t>(address);
    run_cycles(2);
    return top_->reg_rdata;
}

void ByteLink::reset(int cycles)
{
    top_->rst_n = 0;
    top_->eval();
    run_cycles(cycles);
    top_->rst_n = 1;
    top_->eval();
}

void ByteLink::run_cycles(int cycles)
{
    long stop = wclk_count_ + cycles;
    while (wclk_count_ < stop)
        step();
}

bool ByteLink::run_until(const std::function<bool()>& done, int max_cycles)
{
    long stop = wclk_count_ + max_cycles;
    while (wclk_count_ < stop) {
        long before = wclk_count_;
        step();
        if (wclk_count_ != before && done())
            return true;
    }
    return false;
}

void ByteLink::clear_history()
{
    while (writes_.size() > 1 && writes_.front().complete)
        writes_.pop_front();
    read_base_ += reads_.size();
    reads_.clear();
    read_words_.clear();
}

// scheduler

void ByteLink::schedule(double t, EventKind kind, uint32_t value, int index, long tag)
{
    events_.push({t, order_++, kind, value, index, tag});
}

void ByteLink::step()
{
    double t = std::min({next_wclk_, next_ck_, next_clk200_});
    if (!events_.empty())
        t = std::min(t, events_.top().t);
    now_ = t;
    commit_dram(now_ + dram_lead_ps);

    bool wclk_rise = false, clk200_rise = false;
    if (next_ck_ == t) {
        top_->ck0 = ck_slot_ == 0 || ck_slot_ == 1;
        top_->ck90 = ck_slot_ == 1 || ck_slot_ == 2;
        top_->ck180 = ck_slot_ == 2 || ck_slot_ == 3;
        top_->ck270 = ck_slot_ == 3 || ck_slot_ == 0;
        ck_slot_ = (ck_slot_ + 1) % 4;
        next_ck_ += ui_ps;
    }
    if (next_clk200_ == t) {
        clk200_level_ = !clk200_level_;
        top_->clk200 = clk200_level_;
        top_->clk200_b = !clk200_level_;
        clk200_rise = clk200_level_;
        next_clk200_ += ck_period_ps;
    }
    if (next_wclk_ == t) {
        top_->wclk = !top_->wclk;
        wclk_rise = top_->wclk;
        next_wclk_ += 0.5 * wclk_period_ps;
    }
    while (!events_.empty() && events_.top().t == t) {
        Event event = events_.top();
        events_.pop();
        handle(event);
    }

    top_->eval();
    after_eval(wclk_rise, clk200_rise);
}

void ByteLink::after_eval(bool wclk_rise, bool clk200_rise)
{
    if (top_->gate != gate_) {
        gate_ = top_->gate;
        int strobe = gate_ && dqs_level_;
        if (strobe != dqs_o_)
            strobe_edge(now_, strobe, -1, -1);
    }
    // dqs_oe reaches the DQS legs through the strobe's own write delay, as oe does each bit's
    if (top_->dqs_oe != dqs_oe_) {
        double t = now_ + options_.control_to_pad_ps + setup_.write_deskew_ps(dqs_write_code());
        dqs_oe_ = top_->dqs_oe;
        dqs_tx_.enable(t, dqs_oe_);
        if (dqs_oe_)
            preamble_.enable(t);
    }
    if (top_->oe != oe_ || top_->en != en_) {
        double t = now_ + options_.control_to_pad_ps;
        for (int k = 0; k < byte_bits; ++k) {
            double delayed = t + setup_.write_deskew_ps(write_deskew_code(k));
            dq_tx_[k].enable(delayed, (top_->oe >> k) & 1);
            dq_tx_[k].boost_enable(delayed, (top_->en >> k) & 1);
        }
        oe_ = top_->oe;
        en_ = top_->en;
    }
    if (top_->rxen != rxen_) {
        rxen_ = top_->rxen;
        if (!rxen_) {
            rxdiv_count_ = 0;
            if (clk4_next_) {
                clk4_next_ = 0;
                schedule(now_ + params_.clk4_delay_ps, EventKind::clk4, 0);
            }
        }
    }
    // the replica node sees the codes of the previous wclk edge, as in the single bit's link
    if (top_->zq_clk != zq_clk_) {
        zq_clk_ = top_->zq_clk;
        if (zq_clk_) {
            double noise = options_.zq_noise_v * gauss_(random_);
            bool q = comparator_.decide(replica_.sel, replica_.swap, replica_.zp, replica_.zn, noise);
            schedule(now_ + params_.slicer_clk_to_q_ps, EventKind::zq, q);
        }
    }
    if (wclk_rise)
        replica_ = {static_cast<bool>(top_->zq_sel), static_cast<bool>(top_->zq_swap), top_->zp, top_->zn};
    if (top_->relring_en != relring_en_) {
        relring_en_ = top_->relring_en;
        ++relring_epoch_;
        if (relring_en_)
            schedule(now_ + 0.5 * params_.relring_period_ps, EventKind::relring, 1, 0, relring_epoch_);
        else
            top_->relring = 0;
    }
    if (clk200_rise)
        on_clk200_rise(now_ - clk200_delay_);
    if (wclk_rise)
        on_wclk_rise();
}

void ByteLink::on_wclk_rise()
{
    ++wclk_count_;

    if (top_->rdata_valid) {
        ByteWord word{now_, {}};
        for (int k = 0; k < byte_bits; ++k)
            word.data[k] = static_cast<uint16_t>(top_->rdata[k / 2] >> (16 * (k % 2)));
        read_words_.push_back(word);
    }
    if (top_->rd_cmd)
        start_read(now_);

    ByteCycle inputs;
    if (!pending_.empty()) {
        inputs = pending_.front();
        pending_.pop_front();
    }
    if (inputs.wr_req) {
        ByteWrite burst;
        burst.request_edge_ps = now_ + wclk_period_ps;
        for (int k = 0; k < byte_bits; ++k) {
            burst.sent[k][0] = inputs.wdata[k];
            for (int w = 1; w < 4; ++w)
                burst.sent[k][w] = w - 1 < static_cast<int>(pending_.size()) ? pending_[w - 1].wdata[k] : 0;
        }
        writes_.push_back(burst);
    }
    top_->wr_req = inputs.wr_req;
    for (int w = 0; w < byte_bits / 2; ++w)
        top_->wdata[w] = inputs.wdata[2 * w] | static_cast<uint32_t>(inputs.wdata[2 * w + 1]) << 16;
    top_->rd_req = inputs.rd_req;
    if (inputs.reg_addr)
        top_->reg_addr = *inputs.reg_addr;
    top_->reg_we = inputs.reg_we;
    top_->reg_wdata = inputs.reg_wdata;

    // the skews reach this much further back than the single bit's lines
    for (auto& driver : dq_tx_)
        driver.line().forget_before(now_ - write_lookback_ps - largest_skew_ps);
    dqs_tx_.line().forget_before(now_ - write_lookback_ps);
    for (auto& line : near_dq_)
        line.forget_before(now_ - read_lookback_ps - largest_skew_ps);
    near_dqs_.forget_before(now_ - read_lookback_ps);

    for (auto& observer : on_wclk)
        observer(*this);
}

// transmit

void ByteLink::on_clk200_rise(double ck0_edge)
{
    int pairs = __builtin_popcount(top_->s & 0xF);
    for (auto& driver : dq_tx_)
        driver.set_codes(top_->p, top_->n, pairs, top_->r);
    dqs_tx_.set_codes(top_->p, top_->n, 0, 0);

    uint64_t d = top_->d;
    int strobe = top_->dqs_d;
    double first = ck0_edge + params_.tx_latency_ps;
    std::array<double, byte_bits> delay;
    for (int k = 0; k < byte_bits; ++k)
        delay[k] = setup_.write_deskew_ps(write_deskew_code(k));
    double strobe_delay = setup_.write_deskew_ps(dqs_write_code());
    for (int i = 0; i < 8; ++i) {
        double t = first + i * ui_ps;
        int column = 0;
        for (int k = 0; k < byte_bits; ++k) {
            int bit = (d >> (8 * k + i)) & 1;
            dq_tx_[k].bit(t + delay[k], bit);
            column |= bit << k;
        }
        dqs_tx_.bit(t + strobe_delay, (strobe >> i) & 1, column);
    }

    for (auto& driver : dq_tx_)
        driver.commit(now_);
    dqs_tx_.commit(now_, [this](double t, int strobe_bit, int oe, long data) {
        strobe_slots_.push_back({t, strobe_bit, oe, static_cast<int>(data)});
    });
    dram_capture(now_ - 2.0 * ui_ps);
}

// The bench DRAM of the single bit, taking all eight bits on the one strobe. Bit k reaches the
// far pad skew_k later than the strobe, so its line is read skew_k earlier.
void ByteLink::dram_capture(double horizon)
{
    const double vtt = 0.5 * params_.vdd;
    DramWrite& dram = dram_write_;
    while (!strobe_slots_.empty() && strobe_slots_.front().near_ps < horizon) {
        StrobeSlot slot = strobe_slots_.front();
        strobe_slots_.pop_front();
        preamble_.slot(slot.near_ps, slot.strobe, slot.strobe_oe,
                       dram.index < 0 && !dram.seamless, ui_ps);

        if (dram.index < 0) {
            if (!slot.strobe_oe || slot.strobe == 0) {
                dram.low_run = slot.strobe_oe ? dram.low_run + 1 : 0;
                dram.previous = 0;
                continue;
            }
            if (dram.low_run < 2 && !dram.seamless) {
                dram.low_run = 0;
                dram.previous = 1;
                continue;
            }
            dram.index = 0;
            dram.bits = {};
        }
        if (!slot.strobe_oe) {
            dram.index = -1;
            dram.low_run = 0;
            dram.seamless = false;
            continue;
        }

        double centre = slot.near_ps + write_cross_.of(slot.strobe);
        double cross = -1.0;
        if (slot.strobe != dram.previous)
            cross = strobe_crossing(dqs_tx_.line(), centre, slot.strobe, vtt);
        if (cross < 0.0)
            cross = dram.index == 0 ? centre : dram.last_cross + ui_ps;
        dram.last_cross = cross;
        dram.previous = slot.strobe;

        double t = cross + 0.5 * ui_ps;
        for (int k = 0; k < byte_bits; ++k) {
            const Line& line = dq_tx_[k].line();
            double at = t - setup_.board_skew_ps[k];
            double v = line(at);
            int bit = v > vtt;
            if (bit)
                dram.bits[k][dram.index / 16] |= 1u << (dram.index % 16);
            note_margin(true, k, v, vtt, (line(at + 2.0) - v) / 2.0, (slot.data >> k) & 1);
        }

        if (++dram.index == burst_bits) {
            dram_memory_ = dram.bits;
            auto pending = std::find_if(writes_.begin(), writes_.end(),
                                        [](const ByteWrite& w) { return !w.complete; });
            if (pending == writes_.end()) {
                writes_.emplace_back();
                pending = writes_.end() - 1;
                pending->request_edge_ps = -1.0;
            }
            pending->captured = dram.bits;
            pending->complete = true;
            dram.index = -1;
            dram.low_run = 0;
            dram.seamless = true;
        }
    }
}

void ByteLink::note_margin(bool write, int bit, double volts, double threshold, double slope, int sent)
{
    if (sent < 0)
        return;
    double margin = (volts - threshold) * (sent ? 1.0 : -1.0);
    double sigma_v = 2e-3, sigma_t = std::sqrt(2.0) * 10.0;
    double sigma = std::sqrt(sigma_v * sigma_v + slope * slope * sigma_t * sigma_t);
    BitMargins& m = margins_[bit];
    (write ? m.write_ber : m.read_ber).add(log10_q(margin / sigma));
    double& worst = write ? m.worst_write_mv : m.worst_read_mv;
    worst = std::min(worst, margin * 1e3);
}

// receive

void ByteLink::start_read(double command_edge)
{
    const double half = 0.5 * params_.vdd;
    int burst = static_cast<int>(read_base_ + reads_.size());
    ByteRead read;
    read.command_edge_ps = command_edge;
    read.sent = dram_memory_;
    reads_.push_back(read);

    double first = command_edge + options_.dram_read_delay_ps;
    long slot0 = std::lround(first / ui_ps);
    auto place = [&](long n, const std::array<double, byte_bits>& dq, double dqs, int index, bool overwrite) {
        auto found = dram_slots_.find(n);
        double t = first + (n - slot0) * ui_ps;
        if ((found != dram_slots_.end() && !overwrite) || t <= dram_committed_)
            return;
        dram_slots_[n] = {t, dq, dqs, burst, index};
    };
    std::array<double, byte_bits> idle{};
    place(slot0 - 2, idle, -half, -1, false);
    place(slot0 - 1, idle, -half, -1, false);
    for (int i = 0; i < burst_bits; ++i) {
        std::array<double, byte_bits> dq;
        for (int k = 0; k < byte_bits; ++k)
            dq[k] = word_bit(dram_memory_[k], i) ? half : -half;
        place(slot0 + i, dq, i % 2 ? -half : half, i, true);
    }
    place(slot0 + burst_bits, idle, -half, -1, false);
    place(slot0 + burst_bits + 1, idle, 0.0, -1, false);
}

void ByteLink::commit_dram(double horizon)
{
    dram_committed_ = std::max(dram_committed_, horizon);
    while (!dram_slots_.empty() && dram_slots_.begin()->second.t <= horizon) {
        DramSlot slot = dram_slots_.begin()->second;
        dram_slots_.erase(dram_slots_.begin());
        for (int k = 0; k < byte_bits; ++k) {
            near_dq_[k].step(slot.t, slot.dq[k] - dram_dq_[k]);
            dram_dq_[k] = slot.dq[k];
        }
        if (slot.dqs != dram_dqs_) {
            near_dqs_.step(slot.t, slot.dqs - dram_dqs_);
            int level = slot.dqs > dram_dqs_;
            if (dram_dqs_ != 0.0 && slot.dqs != 0.0)
                schedule(slot.t + read_cross_.of(level) - ui_ps, EventKind::dqs_search, level, slot.index,
                         slot.burst);
            dram_dqs_ = slot.dqs;
        }
    }
}

void ByteLink::handle(const Event& event)
{
    const double vtt = 0.5 * params_.vdd;
    switch (event.kind) {
    case EventKind::clk4:
        top_->clk4 = event.value;
        clk4_ = event.value;
        if (clk4_)
            clk4_rise_ps_ = event.t;
        schedule(event.t + params_.clk4d_delay_ps, EventKind::clk4d, event.value);
        break;
    case EventKind::clk4d:
        top_->clk4d = event.value;
        break;
    case EventKind::rq:
        top_->rq = event.value;
        break;
    case EventKind::fq:
        top_->fq = event.value;
        break;
    case EventKind::zq:
        top_->zq_q = options_.zq_no_decision ? 1 : event.value;
        top_->zq_qb = options_.zq_no_decision ? 1 : !event.value;
        break;
    case EventKind::relring:
        if (event.tag == relring_epoch_ && relring_en_) {
            top_->relring = event.value;
            schedule(event.t + 0.5 * params_.relring_period_ps, EventKind::relring, !event.value, 0,
                     event.tag);
        }
        break;
    case EventKind::dqs_search: {
        commit_dram(event.t + dram_lead_ps);
        for (const auto& found : strobe_windows_.search(near_dqs_, event.t + ui_ps, vtt, event.value,
                                                        event.index, event.tag))
            schedule(found.t_ps, EventKind::dqs_pad, found.level, found.index, found.tag);
        break;
    }
    case EventKind::dqs_pad:
        dqs_level_ = event.value;
        if (event.index == 0 && event.value == 1 && event.tag >= read_base_ &&
            event.tag - read_base_ < static_cast<long>(reads_.size()))
            reads_[event.tag - read_base_].first_bit_pad_ps = event.t;
        if ((gate_ && dqs_level_) != dqs_o_)
            strobe_edge(event.t, gate_ && dqs_level_, event.index, event.tag);
        break;
    case EventKind::outb_rise:
    case EventKind::outb_fall:
        deserialise(event.t, event.kind == EventKind::outb_rise, event.tag);
        break;
    }
}

// Each strobe edge clocks all sixteen slicers. Bit k's pad carries its data skew_k late, and
// its deskew stage delays it further before the slicer.
void ByteLink::strobe_edge(double t, int level, int index, long burst)
{
    dqs_o_ = level;
    double outa = t + delay_line_.delay_ps(top_->c);
    Slicers& slicers = level ? rise_slicers_ : fall_slicers_;
    double threshold = vref_rx_v(params_, top_->v);
    const ByteRead* read = nullptr;
    if (index >= 0 && burst >= read_base_ && burst - read_base_ < static_cast<long>(reads_.size()))
        read = &reads_[burst - read_base_];

    int bits = 0;
    for (int k = 0; k < byte_bits; ++k) {
        double at = outa - params_.rx_data_delay_ps - setup_.deskew_ps(deskew_code(k)) - setup_.board_skew_ps[k];
        const Line& line = near_dq_[k];
        double clean = line(at);
        double volts = clean + options_.slicer_noise_v * gauss_(random_);
        bits |= (volts > threshold) << k;
        if (read)
            note_margin(false, k, clean, threshold, (line(at + 2.0) - clean) / 2.0,
                        word_bit(read->sent[k], index));
    }
    long id = slicers.next_id++;
    slicers.pending.push_back({id, outa + params_.slicer_clk_to_q_ps, bits});
    schedule(outa + params_.outb_delay_ps, level ? EventKind::outb_rise : EventKind::outb_fall, 0, 0, id);
}

void ByteLink::deserialise(double t, bool rise, long id)
{
    Slicers& slicers = rise ? rise_slicers_ : fall_slicers_;
    while (!slicers.pending.empty() && slicers.pending.front().valid_ps <= t - params_.slicer_setup_ps) {
        slicers.ready_id = slicers.pending.front().id;
        slicers.ready_bits = slicers.pending.front().bits;
        slicers.pending.pop_front();
    }
    if (slicers.ready_id != id)
        ++slicer_races_;
    auto& shifts = rise ? rise_shift_ : fall_shift_;
    uint32_t nibbles = 0;
    for (int k = 0; k < byte_bits; ++k) {
        int bit = (slicers.ready_bits >> k) & 1;
        auto& shift = shifts[k];
        nibbles |= static_cast<uint32_t>(shift[0] | shift[1] << 1 | shift[2] << 2 | bit << 3) << (4 * k);
        shift = {shift[1], shift[2], bit};
    }
    if (clk4_) {
        double valid = std::max(t, clk4_rise_ps_ + params_.deser_clk_to_q_ps);
        schedule(valid, rise ? EventKind::rq : EventKind::fq, nibbles);
    }

    if (!rise && rxen_) {
        rxdiv_count_ = (rxdiv_count_ + 1) & 3;
        int next = rxdiv_count_ == 3;
        if (next != clk4_next_) {
            clk4_next_ = next;
            schedule(t + params_.clk4_delay_ps, EventKind::clk4, next);
        }
    }
}

// training

ByteTraining train_byte(ByteLink& link, int max_cycles)
{
    ByteTraining result;
    long start = link.wclk_cycles();
    link.write_register(reg::ctrl, reg::ctrl_train | reg::ctrl_boost);
    link.cycle(1).reg_addr = reg::status;
    auto& top = link.top();
    link.run_cycles(4);
    bool finished = link.run_until([&] {
        return (top.reg_rdata & reg::status_done) && !(top.reg_rdata & reg::status_busy);
    }, max_cycles);
    result.cycles = link.wclk_cycles() - start;
    result.status = top.reg_rdata;
    result.timeouts = link.read_register(byte_reg::deskew_timeout);
    result.deskew_failed = link.read_register(byte_reg::deskew_failed) & 1;
    for (int k = 0; k < byte_bits; ++k)
        result.codes[k] = link.read_register(byte_reg::deskew_first + k);
    result.write_timeouts = link.read_register(byte_reg::write_timeout);
    result.write_failed = link.read_register(byte_reg::write_failed) & 3;
    for (int k = 0; k < byte_bits; ++k)
        result.write_codes[k] = link.read_register(byte_reg::write_first + k);
    result.dqs_code = link.read_register(byte_reg::dqs_write);
    link.cycle(0).reg_addr = reg::status;

    int failed_step = result.status >> 5;
    if (!finished)
        result.message = "STATUS never showed done within " + std::to_string(max_cycles) + " cycles";
    else if (result.status & reg::status_zq_timeout)
        result.message = "calibration timed out";
    else if (failed_step)
        result.message = "training step " + std::to_string(failed_step) + " found no working point";
    else if (result.deskew_failed)
        result.message = "the strobe found no common eye after the deskew";
    else if (result.timeouts)
        result.message = "deskew time-out on bits " + std::to_string(result.timeouts) + " (mask)";
    else if (result.write_failed & byte_reg::write_failed_no_eye)
        result.message = "the write deskew found no bit's write eye";
    else if (result.write_timeouts)
        result.message = "write deskew time-out on bits " + std::to_string(result.write_timeouts) + " (mask)";
    else if (result.write_failed & byte_reg::write_failed_clamped)
        result.message = "a bit's write eye lay beyond the write deskew range";
    else if (result.status & reg::status_train_timeout)
        result.message = "a training step timed out";
    else
        result.ok = true;
    return result;
}

}  // namespace dobbit
