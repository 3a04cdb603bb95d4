// Analog blocks of the lane as equations on the measured figures
#pragma once

#include <deque>
#include <functional>
#include <map>
#include <optional>
#include <vector>

#include "params.hpp"

namespace dobbit {

constexpr double ui_ps = 625.0;
constexpr double z0_ohm = 50.0;

// Linear between measured points, clamped to the end points outside them
double interpolate(const Table& table, double x);

// One driver leg at a trim code. Legs are binary-weighted conductances, so we interpolate
// conductance, not resistance, between the measured codes.
double leg_ohm(const Table& legs, int code);

struct Impedance {
    double pullup;
    double pulldown;
};

// Four main legs in parallel
Impedance main_impedance(const Params& p, int pcode, int ncode);

// Four main legs plus two legs for every enabled boost pair
Impedance boosted_impedance(const Params& p, int pcode, int ncode, int pairs);

// Launched wave (V above vtt) of a source of impedance r driving rail-to-rail into a line
// matched at z0 and terminated to vdd/2: u = (vdd/2) z0 / (z0 + r).
double launched_v(double vdd, double r_ohm);

// Response to a linear edge of duration T, centred on tau = 0, from a step response sampled
// at dt whose own source ramp of Tref started at 0 (Tref = 0 when sample 0 is its 50% point):
//   y(tau) = scale (R(tau + T/2 + Tref/2) - R(tau - T/2 + Tref/2)) / T
// with R the running integral of the step response.
class EdgeResponse {
public:
    EdgeResponse() = default;
    EdgeResponse(const std::vector<double>& step, double dt_ps, double reference_ramp_ps,
                 double ramp_ps, double scale, double settle_fraction = 2e-4);

    double operator()(double tau_ps) const;
    double final_value() const { return final_; }
    double settle_ps() const { return settle_ps_; }
    double start_ps() const { return start_ps_; }

private:
    std::vector<double> y_;      // sampled at dt_ from start_ps_
    double dt_ = 1.0;
    double start_ps_ = 0.0;
    double final_ = 0.0;
    double settle_ps_ = 0.0;
};

// Superposition of edges on a line: v(t) = rest + sum_k dv_k g_k(t - t_k), g the rising or
// falling edge response. Edges are added in time order and folded into a constant once
// settled at every later query.
class Line {
public:
    Line() = default;
    Line(EdgeResponse rise, EdgeResponse fall, double rest_v);

    void step(double t_ps, double delta_v);
    double operator()(double t_ps) const;

    // no query will come before t_ps from now on
    void forget_before(double t_ps);

    // Crossing of level between lo and hi, where the signal must be on opposite sides at the
    // two ends; returns a negative time when it is not.
    double crossing(double lo_ps, double hi_ps, double level) const;

    // the same, trying a narrow bracket about a guess first
    double crossing(double lo_ps, double hi_ps, double level, double guess_ps) const;

    // Every crossing of level between lo and hi in time order, rising +1 or falling -1, found on
    // a grid of step_ps and refined. Two crossings closer than the step can be missed.
    struct Crossing {
        double t_ps;
        int direction;
    };
    std::vector<Crossing> crossings(double lo_ps, double hi_ps, double level, double step_ps) const;

    double settle_ps() const;

private:
    struct Edge {
        double t;
        double dv;
    };
    EdgeResponse rise_, fall_;
    double settled_ = 0.0;
    std::deque<Edge> edges_;
};

// Source edge to the line's crossing of its rest level while it toggles every UI, for rising and
// falling edges. A lossy line crosses well before its step response reaches half its final value.
struct CrossDelay {
    double rise_ps = 0.0;
    double fall_ps = 0.0;
    double of(int rising) const { return rising ? rise_ps : fall_ps; }
};

// From a line that carries no edge yet: 2 UI low from rest, then 32 toggles, measured on the last
// 16 so that the long low has worn off. Nothing when the line does not cross once a toggle, as
// on a channel that passes no strobe.
std::optional<CrossDelay> toggle_cross_delay(Line line);

// The same, or the step's half time for both edges when the line passes no strobe
CrossDelay strobe_cross_delay(const Line& line, double half_time_ps);

// Strobe pulses narrower than this can be missed; no strobe receiver of ours resolves one.
constexpr double strobe_scan_step_ps = 25.0;

// First crossing in one direction within half a UI of centre, or a negative time
double strobe_crossing(const Line& line, double centre_ps, int rising, double level);

// Every crossing of a strobe line at a continuous-time receiver. Each strobe bit is searched
// half a UI either side of its expected crossing, and the windows of successive bits join up,
// so a crossing that comes early or late is still seen. A crossing takes the bit whose
// direction it has, or the bit before when that one found none, and otherwise no bit.
class StrobeWindows {
public:
    struct Found {
        double t_ps;
        int level;
        int index;
        long tag;
    };
    std::vector<Found> search(const Line& line, double centre_ps, double level_v, int value, int index,
                              long tag);

private:
    double scanned_ps_ = -1e300;
    int value_ = -1;
    int index_ = -1;
    long tag_ = -1;
    bool matched_ = true;
};

// One pad's driver: four main legs, and with boost on, the boost pairs from every data edge
// until boost_width at the release code has passed. The line is driven by the launched wave
// u = oe ? +-launched_v(R) : 0, R the main or the boosted impedance of the side that drives.
class TxDriver {
public:
    using BitHook = std::function<void(double t, int din, int oe, long aux)>;

    TxDriver() = default;
    TxDriver(const Params& p, Line line, bool boost);

    void set_codes(int pcode, int ncode, int pairs, int release);
    void bit(double t, int din, long aux = 0);
    void enable(double t, int oe);
    void boost_enable(double t, int en);

    // applies every change up to the horizon in time order
    void commit(double horizon, const BitHook& on_bit = {});

    Line& line() { return line_; }
    const Line& line() const { return line_; }
    double level() const { return level_; }
    bool boosted() const { return boosted_; }

private:
    enum class Kind { din, oe, en, release };
    struct Change {
        Kind kind;
        int value;
        long aux;
    };
    double target() const;

    const Params* p_ = nullptr;
    Line line_;
    bool boost_ = false;
    Impedance main_{0.0, 0.0}, boosted_ohm_{0.0, 0.0};
    int pairs_ = 0;
    double width_ps_ = -1.0;
    std::multimap<double, Change> pending_;
    int codes_ = -1;
    int din_ = 0, oe_ = 0, en_ = 0;
    bool boosted_ = false;
    long boost_id_ = 0;
    double level_ = 0.0;
};

// Strobe delay against code: linear between measured codes, every measured point kept as it
// is, so a non-monotonic step stays in the table.
class DelayLine {
public:
    explicit DelayLine(const Table& table);
    double delay_ps(int code) const;

private:
    Table table_;
};

// Vref DAC output at a code
double vref_rx_v(const Params& p, int code);

// Calibration comparator. zq_sel = 0: node = vdd rzq / (rzq + Rpu(zp)); zq_sel = 1: node =
// vdd Rpd(zn) / (Rpu(zp) + Rpd(zn)). Either is compared with vdd/2; the offset stays with the
// comparator's own inputs, so swapping them turns its sign against the node.
class ZqComparator {
public:
    explicit ZqComparator(const Params& p) : p_(&p) {}

    void set_rzq(double ohm) { rzq_ohm_ = ohm; }     // 0 removes the resistor
    void set_offset(double volts) { offset_v_ = volts; }
    double rzq() const { return rzq_ohm_; }
    double offset() const { return offset_v_; }

    double node_v(bool sel, int zp, int zn) const;
    bool decide(bool sel, bool swap, int zp, int zn, double noise_v = 0.0) const;

private:
    const Params* p_;
    double rzq_ohm_ = 200.0;
    double offset_v_ = 0.0;
};

// Gaussian tail, log10 of Q(x), good far past where erfc underflows
double log10_q(double x);

}  // namespace dobbit
