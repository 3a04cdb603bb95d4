// Event-driven link: clocks, transmit and receive paths, bench DRAM, around the Verilated logic
#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "Vdobbit_phy.h"
#include "stateye.hpp"
#include "verilated.h"

namespace dobbit {

namespace {

constexpr double wclk_period_ps = 10000.0;
constexpr double ck_period_ps = 4.0 * ui_ps;
constexpr double write_lookback_ps = 10000.0;
constexpr double read_lookback_ps = 4000.0;
constexpr double record_lag_ps = 9000.0;
constexpr double dram_lead_ps = 3000.0;
constexpr int burst_bits = 64;
// margin scans: the whole UI and 8 sigma of jitter beyond it either way
constexpr double scan_step_ps = 5.0;
constexpr double scan_reach_ps = 0.5 * ui_ps + 8.0 * Link::sampling_jitter_ps;
// sample 0 of the measured step responses is the 50% point of their source ramp
constexpr double reference_ramp_ps = 0.0;

// time at which a response first reaches half its final value
double half_time(const EdgeResponse& response)
{
    double target = 0.5 * response.final_value();
    for (double t = response.start_ps(); t < response.settle_ps(); t += 1.0)
        if (std::abs(response(t)) >= std::abs(target))
            return t;
    return response.settle_ps();
}

}  // namespace

void Link::BerSum::add(double log10_p)
{
    double ln = log10_p * std::log(10.0);
    if (ln > log_sum)
        log_sum = ln + std::log1p(std::exp(log_sum - ln));
    else
        log_sum = log_sum + std::log1p(std::exp(ln - log_sum));
    ++bits;
}

double Link::BerSum::log10_mean() const
{
    if (bits == 0)
        return 0.0;
    return (log_sum - std::log(static_cast<double>(bits))) / std::log(10.0);
}

Link::Link(const Params& params, const LinkOptions& options)
    : params_(params), options_(options), context_(new VerilatedContext),
      comparator_(params_), delay_line_(params_.dly), random_(options.seed)
{
    top_.reset(new Vdobbit_phy(context_.get()));
    comparator_.set_rzq(options_.rzq_ohm);
    comparator_.set_offset(options_.zq_offset_v);
    clk200_delay_ = params_.ckdiv_delay_ps;
    next_clk200_ = clk200_delay_;
    next_wclk_ = options_.wclk_phase_ps;
    if (options_.dram_read_delay_ps < dram_lead_ps + 2 * ui_ps + 1.0)
        throw std::invalid_argument("the DRAM read delay must be at least " +
                                    std::to_string(dram_lead_ps + 2 * ui_ps + 1.0) + " ps");

    // The write step was taken with a 50 ohm source, which launches half of its step, so 2 g(t)
    // is the far-pad response per volt launched. A linear ramp has 60% of its length between 20
    // and 80%.
    double vtt = 0.5 * params_.vdd;
    const auto& write_step = params_.write_step_far;
    double dt = params_.chan_dt_ps;
    Line far(EdgeResponse(write_step, dt, reference_ramp_ps, params_.drv_rise_ps / 0.6, 2.0),
             EdgeResponse(write_step, dt, reference_ramp_ps, params_.drv_fall_ps / 0.6, 2.0), vtt);
    dq_tx_ = TxDriver(params_, far, true);
    dqs_tx_ = TxDriver(params_, far, false);
    // a channel that passes no strobe has no crossings to find, wherever they are looked for
    write_cross_ = strobe_cross_delay(far, half_time(EdgeResponse(write_step, dt, reference_ramp_ps, 0.0, 1.0)));

    // Read path: the bench DRAM is the 34 ohm, 80 ps source of the measured step itself
    EdgeResponse read(params_.read_step_near, dt, reference_ramp_ps, 0.0, 1.0);
    near_dq_ = Line(read, read, vtt);
    near_dqs_ = near_dq_;
    read_flight_ps_ = half_time(read);
    read_cross_ = strobe_cross_delay(near_dqs_, read_flight_ps_);

    int reach = static_cast<int>(std::ceil(scan_reach_ps / scan_step_ps));
    for (int i = -reach; i <= reach; ++i)
        scan_offsets_.push_back(i * scan_step_ps);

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
    eval();
}

Link::~Link() { top_->final(); }

void Link::eval() { top_->eval(); }

double Link::strobe_delay_ps() const { return delay_line_.delay_ps(top_->c); }

// testbench inputs

CycleInputs& Link::cycle(int cycles_ahead)
{
    while (static_cast<int>(pending_.size()) <= cycles_ahead)
        pending_.emplace_back();
    return pending_[cycles_ahead];
}

void Link::write_burst(const std::array<uint16_t, 4>& words, int cycles_ahead)
{
    cycle(cycles_ahead).wr_req = true;
    for (int w = 0; w < 4; ++w)
        cycle(cycles_ahead + w).wdata = words[w];
}

void Link::read_burst(int cycles_ahead) { cycle(cycles_ahead).rd_req = true; }

void Link::write_register(int address, int data, int cycles_ahead)
{
    CycleInputs& inputs = cycle(cycles_ahead);
    inputs.reg_addr = static_cast<uint8_t>(address);
    inputs.reg_wdata = static_cast<uint8_t>(data);
    inputs.reg_we = true;
}

int Link::read_register(int address)
{
    cycle(0).reg_addr = static_cast<uint8_t>(address);
    run_cycles(2);
    return top_->reg_rdata;
}

void Link::reset(int cycles)
{
    top_->rst_n = 0;
    eval();
    run_cycles(cycles);
    top_->rst_n = 1;
    eval();
}

void Link::run_cycles(int cycles)
{
    long stop = wclk_count_ + cycles;
    while (wclk_count_ < stop)
        step();
}

bool Link::run_until(const std::function<bool()>& done, int max_cycles)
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

void Link::clear_history()
{
    while (writes_.size() > 1 && writes_.front().complete)
        writes_.pop_front();
    read_base_ += reads_.size();
    reads_.clear();
    read_words_.clear();
    bit_events_.clear();
    gate_edges_.clear();
}

// scheduler

void Link::schedule(double t, EventKind kind, int value, int index, long tag)
{
    events_.push({t, order_++, kind, value, index, tag});
}

void Link::step()
{
    double t = std::min({next_wclk_, next_ck_, next_clk200_});
    if (!events_.empty())
        t = std::min(t, events_.top().t);
    now_ = t;
    commit_dram(now_ + dram_lead_ps);

    bool wclk_rise = false, clk200_rise = false;
    if (next_ck_ == t) {
        // ck0 rises at slot 0, ck90 at 1, ck180 at 2, ck270 at 3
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

    eval();
    after_eval(wclk_rise, clk200_rise);
}

void Link::after_eval(bool wclk_rise, bool clk200_rise)
{
    if (top_->gate != gate_) {
        gate_ = top_->gate;
        gate_edges_.push_back({now_, gate_});
        int strobe = gate_ && dqs_level_;
        if (strobe != dqs_o_)
            strobe_edge(now_, strobe, -1, -1);
    }
    // oe, en and dqs_oe go straight to the legs, whichever clock edge moves them
    if (top_->dqs_oe != dqs_oe_) {
        double t = now_ + options_.control_to_pad_ps;
        dqs_oe_ = top_->dqs_oe;
        dqs_tx_.enable(t, dqs_oe_);
        if (dqs_oe_)
            preamble_.enable(t);
    }
    if (top_->oe != oe_ || top_->en != en_) {
        double t = now_ + options_.control_to_pad_ps;
        if (top_->oe && !oe_)
            drive_start_ = t;
        if (!top_->oe && oe_)
            note_window(driven_, {drive_start_, t}, answered_);
        oe_ = top_->oe;
        en_ = top_->en;
        dq_tx_.enable(t, oe_);
        dq_tx_.boost_enable(t, en_);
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
    // The replica node is given one wclk period to settle, so a decision sees the codes of the
    // previous wclk edge, never ones that change with its own clock.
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

void Link::on_wclk_rise()
{
    ++wclk_count_;

    if (top_->rdata_valid)
        read_words_.push_back({now_, static_cast<uint16_t>(top_->rdata)});
    if (top_->rd_cmd)
        start_read(now_);

    // inputs for the next cycle
    CycleInputs inputs;
    if (!pending_.empty()) {
        inputs = pending_.front();
        pending_.pop_front();
    }
    if (inputs.wr_req) {
        WriteBurst burst;
        burst.request_edge_ps = now_ + wclk_period_ps;
        burst.sent[0] = inputs.wdata;
        for (int w = 1; w < 4; ++w)
            burst.sent[w] = w - 1 < static_cast<int>(pending_.size()) ? pending_[w - 1].wdata : 0;
        writes_.push_back(burst);
    }
    top_->wr_req = inputs.wr_req;
    top_->wdata = inputs.wdata;
    top_->rd_req = inputs.rd_req;
    if (inputs.reg_addr)
        top_->reg_addr = *inputs.reg_addr;
    top_->reg_we = inputs.reg_we;
    top_->reg_wdata = inputs.reg_wdata;

    double known = now_ - record_lag_ps;
    while (record_next_ <= record_stop_ && record_next_ < known) {
        far_record_.push_back({record_next_, dq_tx_.line()(record_next_)});
        record_next_ += record_step_;
    }

    // The DRAM's capture trails by up to 7 ns and the receiver looks back 1 ns at most.
    dq_tx_.line().forget_before(now_ - write_lookback_ps);
    dqs_tx_.line().forget_before(now_ - write_lookback_ps);
    near_dq_.forget_before(now_ - read_lookback_ps);
    near_dqs_.forget_before(now_ - read_lookback_ps);

    for (auto& observer : on_wclk)
        observer(*this);
}

// transmit

void Link::on_clk200_rise(double ck0_edge)
{
    int pairs = __builtin_popcount(top_->s & 0xF);
    dq_tx_.set_codes(top_->p, top_->n, pairs, top_->r);
    dqs_tx_.set_codes(top_->p, top_->n, 0, 0);

    int d = top_->d, strobe = top_->dqs_d;
    double first = ck0_edge + params_.tx_latency_ps;
    for (int k = 0; k < 8; ++k) {
        double t = first + k * ui_ps;
        dq_tx_.bit(t, (d >> k) & 1);
        dqs_tx_.bit(t, (strobe >> k) & 1, (d >> k) & 1);
    }

    dq_tx_.commit(now_);
    dqs_tx_.commit(now_, [this](double t, int strobe_bit, int oe, long data) {
        strobe_slots_.push_back({t, strobe_bit, oe, static_cast<int>(data)});
    });
    dram_capture(now_ - 2.0 * ui_ps);
}

// The bench DRAM: a preamble of at least 2 UI low, then the first rising strobe edge starts a
// 64-bit burst; every bit is sampled half a UI after its own strobe crossing at the far pad.
void Link::dram_capture(double horizon)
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
            // seamless bursts carry straight on without a preamble
            if (dram.low_run < 2 && !dram.seamless) {
                dram.low_run = 0;
                dram.previous = 1;
                continue;
            }
            dram.index = 0;
            dram.bits.fill(0);
            dram.first_near = slot.near_ps;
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
        double v = dq_tx_.line()(t);
        int bit = v > vtt;
        if (bit)
            dram.bits[dram.index / 16] |= 1u << (dram.index % 16);
        sample_bit(BitEvent::write, t, v, vtt, dq_tx_.line(), slot.data, bit, write_scan_);

        if (++dram.index == burst_bits) {
            dram_memory_ = dram.bits;
            auto pending = std::find_if(writes_.begin(), writes_.end(),
                                        [](const WriteBurst& w) { return !w.complete; });
            if (pending == writes_.end()) {
                writes_.emplace_back();
                pending = writes_.end() - 1;
                pending->request_edge_ps = -1.0;
            }
            pending->captured = dram.bits;
            pending->first_bit_near_ps = dram.first_near;
            pending->complete = true;
            dram.index = -1;
            dram.low_run = 0;
            dram.seamless = true;
        }
    }
}

void PreambleWatch::slot(double near_ps, int strobe, int oe, bool first_edge, double ui_ps)
{
    while (enables_.size() > 1 && enables_[1] <= near_ps)
        enables_.pop_front();
    if (!oe) {
        low_ = false;
        return;
    }
    if (!strobe) {
        if (!low_) {
            double on = !enables_.empty() && enables_.front() <= near_ps ? enables_.front() : near_ps;
            low_since_ = std::max(on, high_end_);
            low_ = true;
        }
        return;
    }
    if (first_edge) {
        double preamble = low_ ? (near_ps - low_since_) / ui_ps : 0.0;
        shortest_ui_ = shortest_ui_ < 0.0 ? preamble : std::min(shortest_ui_, preamble);
    }
    low_ = false;
    high_end_ = near_ps + ui_ps;
}

void Link::sample_bit(BitEvent::Kind kind, double t, double volts, double threshold,
                      const Line& line, int sent, int decided, MarginScan& scan)
{
    if (sent >= 0 && options_.error_rate) {
        double sign = sent ? 1.0 : -1.0;
        margins_.resize(scan_offsets_.size());
        for (std::size_t i = 0; i < scan_offsets_.size(); ++i)
            margins_[i] = sign * ((scan_offsets_[i] == 0.0 ? volts : line(t + scan_offsets_[i])) - threshold);
        double log10_p = stat_eye_log10(scan_offsets_, margins_, sigma_v(), sigma_t_ps());
        (kind == BitEvent::write ? write_ber_ : read_ber_).add(log10_p);

        if (static_cast<int>(scan.margins_v.size()) < options_.scan_bits) {
            if (scan.offsets_ps.empty())
                scan.offsets_ps = scan_offsets_;
            scan.margins_v.push_back(margins_);
            scan.sent.push_back(sent);
        }
    }
    if (options_.record_bits)
        bit_events_.push_back({kind, t, volts, threshold, (line(t + 2.0) - volts) / 2.0, sent, decided});
}

// receive

void Link::start_read(double command_edge)
{
    const double half = 0.5 * params_.vdd;
    int burst = static_cast<int>(read_base_ + reads_.size());
    ReadBurst read;
    read.command_edge_ps = command_edge;
    read.sent = dram_memory_;
    reads_.push_back(read);

    double first = command_edge + options_.dram_read_delay_ps;
    long slot0 = std::lround(first / ui_ps);
    note_window(answered_, {first - 2 * ui_ps + read_flight_ps_, first + (burst_bits + 1) * ui_ps + read_flight_ps_},
                driven_);
    auto place = [&](long n, double dq, double dqs, int index, bool overwrite) {
        auto found = dram_slots_.find(n);
        double t = first + (n - slot0) * ui_ps;
        if ((found != dram_slots_.end() && !overwrite) || t <= dram_committed_)
            return;
        dram_slots_[n] = {first + (n - slot0) * ui_ps, dq, dqs, burst, index};
    };
    place(slot0 - 2, 0.0, -half, -1, false);
    place(slot0 - 1, 0.0, -half, -1, false);
    for (int k = 0; k < burst_bits; ++k) {
        int bit = (dram_memory_[k / 16] >> (k % 16)) & 1;
        place(slot0 + k, bit ? half : -half, k % 2 ? -half : half, k, true);
    }
    place(slot0 + burst_bits, 0.0, -half, -1, false);
    place(slot0 + burst_bits + 1, 0.0, 0.0, -1, false);
}

void Link::commit_dram(double horizon)
{
    dram_committed_ = std::max(dram_committed_, horizon);
    while (!dram_slots_.empty() && dram_slots_.begin()->second.t <= horizon) {
        DramSlot slot = dram_slots_.begin()->second;
        dram_slots_.erase(dram_slots_.begin());
        near_dq_.step(slot.t, slot.dq - dram_dq_);
        dram_dq_ = slot.dq;
        if (slot.dqs != dram_dqs_) {
            near_dqs_.step(slot.t, slot.dqs - dram_dqs_);
            int level = slot.dqs > dram_dqs_;
            // the crossing is searched once the line is known half a UI past it
            if (dram_dqs_ != 0.0 && slot.dqs != 0.0)
                schedule(slot.t + read_cross_.of(level) - ui_ps, EventKind::dqs_search, level, slot.index,
                         slot.burst);
            dram_dqs_ = slot.dqs;
        }
    }
}

void Link::handle(const Event& event)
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

// rxstrobe output edge: the slicer clocks follow after the strobe path delay at the code
void Link::strobe_edge(double t, int level, int index, long burst)
{
    dqs_o_ = level;
    double outa = t + delay_line_.delay_ps(top_->c);
    Slicer& slicer = level ? rise_slicer_ : fall_slicer_;

    double sample = outa - params_.rx_data_delay_ps;
    double threshold = vref_rx_v(params_, top_->v);
    double clean = near_dq_(sample);
    double volts = clean + options_.slicer_noise_v * gauss_(random_);
    int bit = volts > threshold;
    long id = slicer.next_id++;
    slicer.pending.push_back({id, outa + params_.slicer_clk_to_q_ps, bit});

    int sent = -1;
    if (index >= 0 && burst >= read_base_ && burst - read_base_ < static_cast<long>(reads_.size())) {
        const auto& words = reads_[burst - read_base_].sent;
        sent = (words[index / 16] >> (index % 16)) & 1;
    }
    sample_bit(level ? BitEvent::read_rise : BitEvent::read_fall, sample, clean, threshold, near_dq_,
               sent, bit, read_scan_);

    schedule(outa + params_.outb_delay_ps, level ? EventKind::outb_rise : EventKind::outb_fall, 0, 0, id);
}

// deser4 shifts on its clock and loads q0..q3 (oldest first) while clk4 is high; rxdiv counts
// outb_b edges while rxen is high, and clk4 is high for the fourth of every four.
void Link::deserialise(double t, bool rise, long id)
{
    // deser4 takes the newest decision that is valid a setup time before its clock; when that
    // is not the decision this edge belongs to, the slicer lost the race
    Slicer& slicer = rise ? rise_slicer_ : fall_slicer_;
    while (!slicer.pending.empty() && slicer.pending.front().valid_ps <= t - params_.slicer_setup_ps) {
        slicer.ready_id = slicer.pending.front().id;
        slicer.ready_bit = slicer.pending.front().bit;
        slicer.pending.pop_front();
    }
    int bit = slicer.ready_bit;
    if (slicer.ready_id != id)
        ++slicer_races_;
    // deser_clk_to_q_ps is counted from the clk4 edge, as measured, and the outputs cannot
    // change before their own load edge
    std::array<int, 3>& shift = rise ? rise_shift_ : fall_shift_;
    if (clk4_) {
        int nibble = shift[0] | shift[1] << 1 | shift[2] << 2 | bit << 3;
        double valid = std::max(t, clk4_rise_ps_ + params_.deser_clk_to_q_ps);
        schedule(valid, rise ? EventKind::rq : EventKind::fq, nibble);
    }
    shift = {shift[1], shift[2], bit};

    if (!rise && rxen_) {
        rxdiv_count_ = (rxdiv_count_ + 1) & 3;
        int next = rxdiv_count_ == 3;
        if (next != clk4_next_) {
            clk4_next_ = next;
            schedule(t + params_.clk4_delay_ps, EventKind::clk4, next);
        }
    }
}

void Link::record_far_dq(double from_ps, double to_ps, double step_ps)
{
    if (from_ps < now_ - record_lag_ps)
        throw std::invalid_argument("the far-pad record cannot start in the past");
    far_record_.clear();
    record_next_ = from_ps;
    record_stop_ = to_ps;
    record_step_ = step_ps;
}

// Windows in which the controller drives DQ and in which the DRAM's answer is at the controller
// pad; an overlap of the two is a collision on the wire, which the model counts but does not show.
void Link::note_window(std::deque<std::pair<double, double>>& mine, std::pair<double, double> window,
                       const std::deque<std::pair<double, double>>& other)
{
    for (const auto& seen : other)
        if (seen.first < window.second && window.first < seen.second)
            ++collisions_;
    mine.push_back(window);
    while (mine.size() > 4)
        mine.pop_front();
}

// gate window of a read burst, relative to its first bit at the pad: the last opening before
// the burst's tenth bit and the closing after it
std::pair<double, double> Link::gate_window(const ReadBurst& read) const
{
    double open = -1e300, close = 1e300;
    double limit = read.first_bit_pad_ps + 10.0 * ui_ps;
    for (const auto& edge : gate_edges_)
        if (edge.second && edge.first <= limit)
            open = edge.first;
    for (const auto& edge : gate_edges_)
        if (!edge.second && edge.first > open) {
            close = edge.first;
            break;
        }
    return {open - read.first_bit_pad_ps, close - read.first_bit_pad_ps};
}

}  // namespace dobbit
